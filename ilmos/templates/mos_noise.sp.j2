* {{ device }} flicker noise at one bias, {{ section }}, {{ temperature }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temperature }}
.options itl1=400 itl2=200 reltol=1e-6 vntol=1e-9

* ONE DEVICE, SOURCE AND BULK AT GROUND
{% if polarity > 0 -%}
Vg g 0 DC {{ v_gs_start }} AC 1
Vd d 0 DC {{ v_ds }}
{%- else -%}
Vg 0 g DC {{ v_gs_start }} AC 1
Vd 0 d DC {{ v_ds }}
{%- endif %}
X1 d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1
* drain current noise as a voltage, 1 V per A
Hout out 0 Vd 1

.control
set num_threads=1
op
* PSP's vth moves slightly with V_GS, so the gate is set from it more than once
{% for step in range(settle_steps) -%}
let vgs = @n.x1.n{{ device }}[vth] + {{ overdrive }}
alter vg dc = vgs
op
{% endfor -%}
let gm = @n.x1.n{{ device }}[gm]
let ids = @n.x1.n{{ device }}[ids]
let vth = @n.x1.n{{ device }}[vth]
let vdsat = @n.x1.n{{ device }}[vdss]
let gds = @n.x1.n{{ device }}[gds]
let gate = v(g)
let drain = v(d)
settype notype gate drain
write {{ name }}_op.raw gm ids vth vdsat gds gate drain
noise v(out) Vg dec {{ per_decade }} {{ start }} {{ stop }}
* the integrated noise plot is current after .noise, the spectrum is the one before
setplot previous
write {{ name }}_noise.raw onoise_spectrum inoise_spectrum
quit
.endc
.end
