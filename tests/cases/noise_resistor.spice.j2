* noise_resistor: thermal noise of one resistor through the noise macro
Vin IN 0 DC 0 AC 1
R1 IN OUT {{ resistance }}

{% import "measure.j2" as measure -%}
.control
set num_threads=1
{% if sqrnoise %}set sqrnoise
{% endif %}{{ measure.integrated_noise("vn", "OUT", "Vin", fstart, fstop, fspot) }}
print vn vn_integral vn_spot vn_spot_ratio
.endc

.end
