swgm_core two-tone IIP3 at one corner
.include corner.spice
.include core_netlist.spice

* STIMULUS
* corner.spice sets vdd, vb, vlol and vbleed along with the kit sections and the temperature.
* Each tone carries ptone_dbm into 100 ohm differential, split equally between the pins,
* which are driven directly as in core_tran.sp.
.param flo=1e9 frf1=1.006e9 frf2=1.008e9
.param ptone_dbm=-25
.param vrf={sqrt(2*100*1e-3*10**(ptone_dbm/10))/2} ; peak per side and tone
.param tedge=100p

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VBLEED vbleed 0 {vbleed}
VLOA loa 0 PULSE({vlol} {vdd} {0.5/flo-tedge/2} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
VLOB lob 0 PULSE({vdd} {vlol} {0.5/flo-tedge/2} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
VRFP1 rfp rfp2 SIN({vb} {vrf} {frf1} 0 0 0)
VRFP2 rfp2 0 SIN(0 {vrf} {frf2} 0 0 0)
VRFN1 rfn rfn2 SIN({vb} {vrf} {frf1} 0 0 180)
VRFN2 rfn2 0 SIN(0 {vrf} {frf2} 0 0 180)

* CORE AND IF LOAD
X1 vdd vss rfp rfn loa lob ifp ifn vbleed swgm_core
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

.control
set num_threads=1

if $?tone_dbm
  alterparam ptone_dbm=$tone_dbm
  reset
end

* OPERATING POINT
* Pair A on and pair B off, as in core_tran.sp.
op
let op_i_b_ma = -i(vdd)*1e3
let op_v_xa = v(x1.xa)
let op_v_ifp = v(ifp)
let op_v_ifn = v(ifn)
let op_v_sd3 = v(vdd) - v(x1.xa)
let op_v_sd1 = v(x1.xa) - v(ifp)
print op_i_b_ma op_v_xa op_v_ifp op_v_ifn op_v_sd3 op_v_sd1
if $?device_probes
  let op_vdsat3 = @n.x1.xm3.nsg13_lv_pmos[vdss]
  let op_vdsat1 = @n.x1.xm1.nsg13_lv_pmos[vdss]
  let op_vdsat7 = @n.x1.xm7.nsg13_lv_nmos[vdss]
  let op_id7_ma = @n.x1.xm7.nsg13_lv_nmos[ids]*1e3
  let op_gds7_ms = @n.x1.xm7.nsg13_lv_nmos[gds]*1e3
  print op_vdsat3 op_vdsat1 op_vdsat7 op_id7_ma op_gds7_ms
end

* TRANSIENT
* The window is 20 ns to 520 ns. Saving starts at 19.9 ns so that the window edge can be interpolated.
tran 2p 520n 19.9n 2p
set wr_singlescale
set wr_vecnames
wrdata core_iip3.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd)
.endc
.end
