swgm_core tail-node capacitance at the operating point of one corner
.include corner.spice
.include core_netlist.spice

* BIAS AS IN core_tran.sp
* corner.spice sets vdd, vb, vlol and vbleed along with the kit sections and the temperature.
* Pair A is on (LOA at vlol) and pair B off, the state of the transient's operating point.
.param cbig=1

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VBLEED vbleed 0 {vbleed}
VLOA loa 0 {vlol}
VLOB lob 0 {vdd}
VRFP rfp 0 {vb}
VRFN rfn 0 {vb}

* CORE, WITH XA AND XB BROUGHT OUT BY THE RUNNER
X1 vdd vss rfp rfn loa lob ifp ifn vbleed xa xb swgm_core

* AC GROUND AND DRIVE
* The 1 F capacitors are open at DC, so the operating point is the core's own, and at the
* probe frequency they hold the IF nodes at AC ground, so that the IF load is not
* reflected into XA through the drains. XA and XB are driven by AC currents, one node at a
* time, and the post script inverts the impedance matrix. A voltage drive through a large
* capacitor would leave the tail-node admittance as a small difference of large numbers.
CIFP ifp 0 {cbig}
CIFN ifn 0 {cbig}
IXA 0 xa DC 0 AC 1
IXB 0 xb DC 0 AC 0

.control
set num_threads=1

op
let op_v_xa = v(xa)
let op_v_xb = v(xb)
let op_v_ifp = v(ifp)
let op_v_ifn = v(ifn)
let op_i_b_ma = -i(vdd)*1e3
print op_v_xa op_v_xb op_v_ifp op_v_ifn op_i_b_ma

* CURRENT INTO XA
ac lin 1 100meg 100meg
let ac_xa_from_xa_re = real(v(xa))
let ac_xa_from_xa_im = imag(v(xa))
let ac_xb_from_xa_re = real(v(xb))
let ac_xb_from_xa_im = imag(v(xb))
print ac_xa_from_xa_re ac_xa_from_xa_im ac_xb_from_xa_re ac_xb_from_xa_im

* CURRENT INTO XB
alter @ixa[acmag] = 0
alter @ixb[acmag] = 1
ac lin 1 100meg 100meg
let ac_xa_from_xb_re = real(v(xa))
let ac_xa_from_xb_im = imag(v(xa))
let ac_xb_from_xb_re = real(v(xb))
let ac_xb_from_xb_im = imag(v(xb))
let ac_frequency = real(frequency)
print ac_xa_from_xb_re ac_xa_from_xb_im ac_xb_from_xb_re ac_xb_from_xb_im ac_frequency
.endc
.end
