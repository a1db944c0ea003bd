* level_search: bisection for the input level at which a known function crosses a level
Vin IN 0 DC 0
Bout OUT 0 V = {{ function }}
Rload OUT 0 1k
Vsupply SUPPLY 0 1.8

{% import "measure.j2" as measure -%}
.control
set num_threads=1
{{ measure.input_for("found", "Vin", "OUT", level, "0", "1", 30) }}
let found = $found
print found
alter Vin dc = $found
{{ measure.hold_near("held", "OUT", level, "0.01") }}
print held
.endc

.end
