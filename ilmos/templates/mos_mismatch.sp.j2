* {{ device }} mismatch draws, {{ count }} instances of w {{ w_um }} um, l {{ l_um }} um, m {{ m }}, {{ section }}, {{ temperature }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temperature }}
.options reltol=1e-5 vntol=1e-9 gmin=1e-15

* SHARED GATE, SOURCE AND BULK AT GROUND
{% if polarity > 0 -%}
Vgs g 0 DC {{ v_gs_start }}
{%- else -%}
Vgs 0 g DC {{ v_gs_start }}
{%- endif %}

* ONE DRAIN SOURCE PER INSTANCE
{% for index in range(count) -%}
{% if polarity > 0 -%}
Vid{{ index }} d{{ index }} 0 DC {{ v_ds }}
{%- else -%}
Vid{{ index }} 0 d{{ index }} DC {{ v_ds }}
{%- endif %}
X{{ index }} d{{ index }} g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1 m={{ m }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vgs {{ v_gs_start }} {{ v_gs_stop }} {{ v_gs_step }}
wrdata {{ data }}{% for index in range(count) %} i(Vid{{ index }}){% endfor %}

* DRAWN W AND L OF EACH INSTANCE
set numdgt=12
{% for index in range(count) -%}
let drawn_l_{{ index }} = @n.x{{ index }}.n{{ device }}[l]
let drawn_w_{{ index }} = @n.x{{ index }}.n{{ device }}[w]
print drawn_l_{{ index }} drawn_w_{{ index }}
{% endfor %}

quit
.endc
.end
