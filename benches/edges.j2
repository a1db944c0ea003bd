{# Counts the rising crossings of 0.1 x v(supply) by v(node) from start up to stop into the
   vector name. A runt that never reaches half supply still counts. A missing vector, an
   empty window or a record that ends before stop makes ngspice exit with status 1, so
   that no count is printed from a run that could not see the window. #}
{% macro count_edges(name, node, supply, start, stop) -%}
let edge_ok = 0
if length(v({{ node }})) > 1 and vecmax(v({{ supply }})) > 0 and {{ start }} < {{ stop }} and time[length(time) - 1] >= {{ stop }}
  let edge_ok = 1
end
if edge_ok = 0
  echo error: no record of v({{ node }}) against v({{ supply }}) from {{ start }} to {{ stop }}
  quit 1
end
let edge_high = v({{ node }}) gt 0.1 * vecmax(v({{ supply }}))
let edge_last = length(edge_high) - 1
let edge_time = time[1, edge_last]
let edge_up = edge_high[1, edge_last] * (1 - edge_high[0, edge_last - 1])
let edge_in = (edge_time ge {{ start }}) * (edge_time lt {{ stop }})
let {{ name }} = nint(mean(edge_up * edge_in) * edge_last)
{%- endmacro %}
