R18 tail reset drive, {{ corner.name }} ({{ corner.process }}, {{ corner.temp }} C, {{ corner.vdd }} V)
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

* SUPPLIES
VDD vdd 0 {{ corner.vdd }}
VHOLD vhold 0 {{ v_start }}
{%- for level in vrst_levels %}
VRST{{ loop.index }} vrst{{ loop.index }} 0 {{ level }}
{%- endfor %}

* RESET CELLS
{%- for cell in cells %}
{%- if cell.kind == "nmos" %}
XR{{ cell.name }} xa_{{ cell.name }} vdd vrst{{ cell.rail }} 0 sg13_lv_nmos w={{ cell.w }}u l=0.13u ng={{ cell.ng }} m=1
{%- else %}
XR{{ cell.name }} vrst{{ cell.rail }} 0 xa_{{ cell.name }} vdd sg13_lv_pmos w={{ cell.w }}u l=0.13u ng={{ cell.ng }} m=1
{%- endif %}
CP{{ cell.name }} xa_{{ cell.name }} 0 {{ c_p }}
RH{{ cell.name }} xa_{{ cell.name }} vhold 1m
{%- endfor %}

* THRESHOLD PROBES, START STATE OF THE FIRST RAIL
VDN dn 0 {{ v_start }}
VGN gn 0 {{ corner.vdd }}
XVN dn gn vrst1 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
VSP sp 0 {{ v_start }}
VGP gp 0 0
XVP vrst1 gp sp vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1

.ic{% for cell in cells %} v(xa_{{ cell.name }})={{ v_start }}{% endfor %}

.control
set num_threads=1
op
{%- for cell in cells %}
let ids = abs(@n.xr{{ cell.name }}.nsg13_lv_{{ cell.kind }}[ids])
let vth = abs(@n.xr{{ cell.name }}.nsg13_lv_{{ cell.kind }}[vth])
echo "{{ cell.name }}.ids = $&ids" >> op.txt
echo "{{ cell.name }}.vth = $&vth" >> op.txt
{%- endfor %}

dc vgn {{ vrst_levels[0] }} {{ vrst_levels[0] + 1.0 }} 1m
wrdata probe_n.txt abs(i(vdn))
dc vgp {{ v_start }} {{ v_start - 1.0 }} -1m
wrdata probe_p.txt abs(i(vsp))

* The hold resistors only pin the nodes for the operating point.
{%- for cell in cells %}
alter rh{{ cell.name }} = 1e12
{%- endfor %}
tran {{ step }} {{ stop }}
linearize{% for cell in cells %} v(xa_{{ cell.name }}){% endfor %}
wrdata wave.txt{% for cell in cells %} v(xa_{{ cell.name }}){% endfor %}
.endc
.end
