R20 pair DC transfer and two-tone IIP3, {{ corner.name }} ({{ corner.process }}, {{ corner.temp }} C, {{ corner.vdd }} V, rppd {{ corner.res }})
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ corner.res }}
.temp {{ corner.temp }}
.option reltol=1e-5

* SUPPLY AND TAIL
VDD vdd 0 {{ corner.vdd }}
ITAIL vdd xa dc {{ i_tail }}

* PAIR AND LOADS
XM1 ifp gp xa vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XM2 ifn gn xa vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
XRL1 ifp 0 0 rppd w=2e-6 l=3.97e-6 m=1 b=0
XRL2 ifn 0 0 rppd w=2e-6 l=3.97e-6 m=1 b=0

* INPUT
VCM cm 0 dc {{ corner.vdd - 0.65 }}
VID1 vid mid dc 0 sin(0 {{ tone_amplitude }} {{ f_one }})
VID2 mid 0 dc 0 sin(0 {{ tone_amplitude }} {{ f_two }})
EP gp cm vid 0 0.5
EN gn cm vid 0 -0.5

* An ideal tail current leaves the source node floating at the first Newton step.
.nodeset v(xa)={{ v_source }}

.control
set num_threads=1

* BIAS SEARCH
* VB holds the source at the tail's drain level, and with a gm target the tail
* current is scaled by (target/gm)^1.5, which contracts for gm ~ I^0.5 to I^1.
let vb = {{ corner.vdd - 0.65 }}
let itail = {{ i_tail }}
repeat 30
  alter vcm dc = vb
  alter itail dc = itail
  op
  let vb = vb + ({{ v_source }} - v(xa))
{%- if gm_target %}
  let itail = itail * ({{ gm_target }} / @n.xm1.nsg13_lv_pmos[gm])^1.5
{%- endif %}
end
alter vcm dc = vb
alter itail dc = itail
op
let gm = @n.xm1.nsg13_lv_pmos[gm]
let ids = abs(@n.xm1.nsg13_lv_pmos[ids])
let vth = abs(@n.xm1.nsg13_lv_pmos[vth])
let gds = @n.xm1.nsg13_lv_pmos[gds]
let rl = v(ifp) / ids
let vsd = v(xa) - v(ifp)
let vsource = v(xa)
let vdrain = v(ifp)
echo "gm = $&gm" > op.txt
echo "ids = $&ids" >> op.txt
echo "vth = $&vth" >> op.txt
echo "gds = $&gds" >> op.txt
echo "rl = $&rl" >> op.txt
echo "vsd = $&vsd" >> op.txt
echo "vsource = $&vsource" >> op.txt
echo "vdrain = $&vdrain" >> op.txt
echo "itail = $&itail" >> op.txt
echo "vb = $&vb" >> op.txt

* DC TRANSFER
dc vid1 {{ -sweep_span }} {{ sweep_span }} {{ sweep_step }}
wrdata sweep.txt v(ifp) v(ifn)
{%- if two_tone %}

* TWO TONES
tran {{ tone_step }} {{ tone_stop }} {{ tone_start }} {{ tone_step }}
linearize v(ifp) v(ifn)
wrdata tones.txt v(ifp) v(ifn)
{%- endif %}
.endc
.end
