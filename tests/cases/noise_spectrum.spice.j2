* noise_spectrum: the noise checks on a spectrum A * f^slope from 1 Hz to 1 MHz, 20 points a decade
R1 A 0 1k

{% import "measure.j2" as measure -%}
.control
set num_threads=1
op
let index = vector(121)
let vn_f = 10^(index / 20)
let vn_s = {{ density }} * vn_f^({{ slope }})
let vn = {{ total }}
{{ measure.noise_checks("vn", "1meg", fspot) }}
print vn vn_integral vn_spot vn_spot_ratio
.endc

.end
