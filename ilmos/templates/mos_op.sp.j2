* {{ device }} operating points for the table interpolation check, {{ section }}, {{ temperature }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temperature }}
.options itl1=400 itl2=200 reltol=1e-6 vntol=1e-9

* ONE DEVICE PER POINT, SOURCE AT GROUND
{% for unit in units -%}
{% if polarity > 0 -%}
Vgs{{ unit.index }} g{{ unit.index }} 0 DC {{ unit.v_gs }}
Vds{{ unit.index }} d{{ unit.index }} 0 DC {{ unit.v_ds }}
Vsb{{ unit.index }} 0 b{{ unit.index }} DC {{ unit.v_sb }}
{%- else -%}
Vgs{{ unit.index }} 0 g{{ unit.index }} DC {{ unit.v_gs }}
Vds{{ unit.index }} 0 d{{ unit.index }} DC {{ unit.v_ds }}
Vsb{{ unit.index }} b{{ unit.index }} 0 DC {{ unit.v_sb }}
{%- endif %}
Vid{{ unit.index }} d{{ unit.index }} x{{ unit.index }} DC 0
X{{ unit.index }} x{{ unit.index }} g{{ unit.index }} 0 b{{ unit.index }} {{ device }} w={{ w_um }}u l={{ unit.l_um }}u ng=1
{% endfor %}
.control
set num_threads=1
{% for line in saves -%}
save {{ line }}
{% endfor -%}
op
write {{ raw }}
quit
.endc
.end
