{# Measurement macros for the benches; each ends the run with status 1 when it finds nothing to measure. #}

{# ngspice leaves a failed meas undefined, and an undefined vector in an if is false #}
{% macro require(name, what) -%}
let {{ name }}_seen = 0
if length({{ name }}) = 1
  let {{ name }}_seen = 1
end
if {{ name }}_seen = 0
  echo error: {{ what }}
  quit 1
end
{%- endmacro %}

{# value of quantity when v(node) first crosses level in the given sense (rise or fall) after from #}
{% macro value_at(name, quantity, node, level, sense, from) -%}
meas tran {{ name }} find {{ quantity }} when v({{ node }})={{ level }} {{ sense }}=1 from={{ from }}
{{ require(name, "v(" ~ node ~ ") never crosses " ~ level ~ " (" ~ sense ~ ") after " ~ from) }}
{%- endmacro %}

{# time from the first crossing of trigger_level by v(trigger) after from to the first
   crossing of target_level by v(target) after from, both in the given senses; the run fails
   when the target's crossing comes first #}
{% macro delay(name, trigger, trigger_level, trigger_sense, target, target_level, target_sense, from) -%}
meas tran {{ name }} trig v({{ trigger }}) val={{ trigger_level }} {{ trigger_sense }}=1 td={{ from }} targ v({{ target }}) val={{ target_level }} {{ target_sense }}=1 td={{ from }}
{{ require(name, "no " ~ trigger_sense ~ " of v(" ~ trigger ~ ") through " ~ trigger_level ~ " followed by a " ~ target_sense ~ " of v(" ~ target ~ ") through " ~ target_level ~ " after " ~ from) }}
if {{ name }} < 0
  echo error: v({{ target }}) crosses {{ target_level }} before v({{ trigger }}) crosses {{ trigger_level }}
  quit 1
end
{%- endmacro %}

{# DC level of source at which v(node) crosses level (a number or an expression of the
   operating point, such as v(VDD) / 2), by bisection between low and high, into the
   variable name. Every step is an operating point of its own, started from the deck's
   nodesets. A sweep would instead carry a bistable circuit over to its other branch once
   that branch exists, and on the extracted netlist it costs 40 ms a point. The levels pass
   from plot to plot as text, which keeps six significant digits. #}
{% macro input_for(name, source, node, level, low, high, steps) -%}
alter {{ source }} dc = {{ low }}
op
let {{ name }}_side = v({{ node }}) gt {{ level }}
set {{ name }}_side = "$&{{ name }}_side"
alter {{ source }} dc = {{ high }}
op
if (v({{ node }}) gt {{ level }}) eq ${{ name }}_side
  echo error: v({{ node }}) does not cross {{ level }} between {{ source }} at {{ low }} and at {{ high }}
  quit 1
end
set {{ name }}_low = {{ low }}
set {{ name }}_high = {{ high }}
repeat {{ steps }}
  let {{ name }}_middle = (${{ name }}_low + ${{ name }}_high) / 2
  set {{ name }} = "$&{{ name }}_middle"
  alter {{ source }} dc = ${{ name }}
  op
  if (v({{ node }}) gt {{ level }}) eq ${{ name }}_side
    set {{ name }}_low = ${{ name }}
  else
    set {{ name }}_high = ${{ name }}
  end
end
{%- endmacro %}

{# Input-referred rms noise of source at v(output) from fstart to fstop, 20 points a decade,
   into the vector name in volts, with name_out the output total, and the checks of
   noise_checks. ngspice gives inoise_total already as an rms voltage, and the run fails when
   sqrnoise is set, which would make it V^2. Leaves the spectrum plot current. #}
{% macro integrated_noise(name, output, source, fstart, fstop, fspot) -%}
if $?sqrnoise
  echo error: sqrnoise is set, so ngspice would give the noise totals in V^2
  quit 1
end
noise v({{ output }}) {{ source }} dec 20 {{ fstart }} {{ fstop }}
let {{ name }}_out = onoise_total
set {{ name }} = "$&inoise_total"
set {{ name }}_out = "$&{{ name }}_out"
setplot previous
let {{ name }} = ${{ name }}
let {{ name }}_out = ${{ name }}_out
let {{ name }}_f = real(frequency)
let {{ name }}_s = real(inoise_spectrum)
{{ noise_checks(name, fstop, fspot) }}
{%- endmacro %}

{# Checks an rms noise total name against its spectrum name_s (V/sqrt(Hz)) over the
   frequencies name_f. name_integral, our own trapezoid integral of the spectrum, must be
   within 30% of the total. The margin is for ngspice, which refers each interval of its sum
   to the input with the gain at the interval's upper end, and so reads high where the gain
   falls with frequency (by 8% on the extracted front end at tt). A total in V^2, or the
   root of one in V, misses by far more. name_spot is the density at fspot (log-log
   interpolation), and name_spot_ratio, the total over name_spot * sqrt(fstop), must lie
   between 0.5 and 2. #}
{% macro noise_checks(name, fstop, fspot) -%}
let {{ name }}_last = length({{ name }}_f) - 1
let {{ name }}_s2 = {{ name }}_s * {{ name }}_s
let {{ name }}_area = mean(({{ name }}_f[1, {{ name }}_last] - {{ name }}_f[0, {{ name }}_last - 1]) * ({{ name }}_s2[1, {{ name }}_last] + {{ name }}_s2[0, {{ name }}_last - 1]) / 2) * {{ name }}_last
let {{ name }}_integral = sqrt({{ name }}_area)
if abs({{ name }} / {{ name }}_integral - 1) > 0.3
  echo error: the noise total {{ "$&" ~ name }} is more than 30% from the integrated spectrum {{ "$&" ~ name }}_integral
  quit 1
end
let {{ name }}_below = nint(mean({{ name }}_f le {{ fspot }}) * ({{ name }}_last + 1))
if {{ name }}_below < 1 or {{ name }}_below > {{ name }}_last
  echo error: {{ fspot }} Hz lies outside the noise sweep
  quit 1
end
let {{ name }}_i = {{ name }}_below - 1
let {{ name }}_fl = {{ name }}_f[{{ name }}_i]
let {{ name }}_fh = {{ name }}_f[{{ name }}_i + 1]
let {{ name }}_sl = {{ name }}_s[{{ name }}_i]
let {{ name }}_sh = {{ name }}_s[{{ name }}_i + 1]
let {{ name }}_spot = {{ name }}_sl * exp(ln({{ name }}_sh / {{ name }}_sl) * ln({{ fspot }} / {{ name }}_fl) / ln({{ name }}_fh / {{ name }}_fl))
let {{ name }}_spot_ratio = {{ name }} / ({{ name }}_spot * sqrt({{ fstop }}))
if {{ name }}_spot_ratio > 2 or {{ name }}_spot_ratio < 0.5
  echo error: the noise total is {{ "$&" ~ name }}_spot_ratio times the density at {{ fspot }} Hz times sqrt({{ fstop }} Hz)
  quit 1
end
{%- endmacro %}

{# operating point, and v(node) into the vector name; the run fails when v(node) is more
   than tolerance from level #}
{% macro hold_near(name, node, level, tolerance) -%}
op
let {{ name }} = v({{ node }})
if abs({{ name }} - ({{ level }})) > {{ tolerance }}
  echo error: v({{ node }}) sits at {{ "$&" ~ name }} V, more than {{ tolerance }} V from {{ level }} V
  quit 1
end
{%- endmacro %}
