* rppd load resistance, {{ section }}, {{ temperature }} C
.lib cornerRES.lib {{ section }}
.temp {{ temperature }}

* LOADS AT THE IF LEVEL
{% for length in lengths -%}
V{{ loop.index }} n{{ loop.index }} 0 {{ v_if }}
XR{{ loop.index }} n{{ loop.index }} 0 0 rppd w={{ w_um }}e-6 l={{ length }}e-6 b=0 m=1
{% endfor %}
.control
set num_threads=1
op
{% for length in lengths -%}
let r_{{ loop.index }}_ohm = {{ v_if }}/(-i(v{{ loop.index }}))
print r_{{ loop.index }}_ohm
{% endfor -%}
.endc
.end
