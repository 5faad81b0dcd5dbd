R22 core bias search for the feedthrough transient, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include {{ core }}

* SUPPLY AND CORE
VDD vdd 0 {{ vdd }}
XCORE vdd 0 rfp rfn loa lob ifp ifn swgm_core
CIFP ifp 0 {{ c_if }}
CIFN ifn 0 {{ c_if }}

* STATIC DRIVE, PAIR A ON
VRFP rfp 0 dc {{ vb_start }}
VRFN rfn 0 dc {{ vb_start }}
VLOA loa 0 dc {{ vlol_start }}
VLOB lob 0 dc {{ vdd }}

.control
set num_threads=1

* BIAS SEARCH
* VLOL moves by the current error over gm of M3, VB by the XA error.
let vlol = {{ vlol_start }}
let vb = {{ vb_start }}
repeat 20
  alter vloa dc = vlol
  alter vrfp dc = vb
  alter vrfn dc = vb
  op
  let vlol = vlol + (abs(i(vdd)) - {{ i_tail }}) / @n.xcore.xm3.nsg13_lv_pmos[gm]
  let vb = vb + ({{ v_xa }} - v(xcore.xa))
end
alter vloa dc = vlol
alter vrfp dc = vb
alter vrfn dc = vb
op
let i_core = abs(i(vdd))
let v_xa = v(xcore.xa)
let v_ifp = v(ifp)
let gm1 = @n.xcore.xm1.nsg13_lv_pmos[gm]
let gds1 = @n.xcore.xm1.nsg13_lv_pmos[gds]
echo "vlol = $&vlol" > op.txt
echo "vb = $&vb" >> op.txt
echo "i_core = $&i_core" >> op.txt
echo "v_xa = $&v_xa" >> op.txt
echo "v_ifp = $&v_ifp" >> op.txt
echo "gm1 = $&gm1" >> op.txt
echo "gds1 = $&gds1" >> op.txt
.endc
.end
