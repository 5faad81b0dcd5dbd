* {{ device }} sweep for the gm/ID tables, {{ section }}, {{ temperature }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temperature }}
.options itl1=400 itl2=200 reltol=1e-6 vntol=1e-9

* GATE AND DRAIN, SOURCE AT GROUND
{% if polarity > 0 -%}
Vgs g 0 DC 0
Vds d 0 DC 0
{%- else -%}
Vgs 0 g DC 0
Vds 0 d DC 0
{%- endif %}

* ONE DEVICE PER LENGTH AND SOURCE-BULK VOLTAGE
{% for unit in units -%}
{% if polarity > 0 -%}
Vsb{{ unit.index }} 0 b{{ unit.index }} DC {{ unit.v_sb }}
{%- else -%}
Vsb{{ unit.index }} b{{ unit.index }} 0 DC {{ unit.v_sb }}
{%- endif %}
Vid{{ unit.index }} d d{{ unit.index }} DC 0
X{{ unit.index }} d{{ unit.index }} g 0 b{{ unit.index }} {{ device }} w={{ w_um }}u l={{ unit.l_um }}u ng=1 as={{ lone.as }}p ad={{ lone.as }}p ps={{ lone.ps }}u pd={{ lone.ps }}u
{% endfor %}
* THE SAME FINGERS IN THE POST-LAYOUT FORM
{% for unit in units -%}
Xp{{ unit.index }} d g 0 b{{ unit.index }} {{ device }} w={{ w_um }}u l={{ unit.l_um }}u ng=1 as={{ lone.as }}p ad={{ lone.as }}p ps={{ lone.ps }}u pd={{ lone.ps }}u pre_layout=0
{% endfor %}
* JUNCTION DEVICES, ONE SET PER SOURCE-BULK VOLTAGE
{% for junction in junctions -%}
X{{ junction.name }} d g 0 {{ junction.bulk }} {{ device }} w={{ w_um }}u l={{ junction.l_um }}u ng=1 as={{ junction.as }}p ad={{ junction.as }}p ps={{ junction.ps }}u pd={{ junction.ps }}u
{% endfor %}
.control
set num_threads=1
{% for line in saves -%}
save {{ line }}
{% endfor -%}
dc Vgs {{ v_gs.start }} {{ v_gs.stop }} {{ v_gs.step }} Vds {{ v_ds.start }} {{ v_ds.stop }} {{ v_ds.step }}
write {{ raw }}
quit
.endc
.end
