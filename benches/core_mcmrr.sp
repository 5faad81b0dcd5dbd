swgm_core MCMRR with a differential and a common-mode tone at one corner
.include corner.spice
.include core_netlist.spice

* STIMULUS
* corner.spice sets vdd, vb, vlol and vbleed along with the kit sections and the temperature.
* The differential tone carries prf_dbm into 100 ohm differential, split equally between the
* pins, which are driven directly as in core_tran.sp. The common-mode tone is given the same
* peak on each pin, in phase on both.
.param flo=1e9 fdm=1.020e9 fcm=1.030e9
.param prf_dbm=-30
.param vrf={sqrt(2*100*1e-3*10**(prf_dbm/10))/2} ; peak per side, both tones
.param tedge=100p

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VBLEED vbleed 0 {vbleed}
VLOA loa 0 PULSE({vlol} {vdd} {0.5/flo-tedge/2} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
VLOB lob 0 PULSE({vdd} {vlol} {0.5/flo-tedge/2} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
VRFPD rfp rfpc SIN({vb} {vrf} {fdm} 0 0 0)
VRFPC rfpc 0 SIN(0 {vrf} {fcm} 0 0 0)
VRFND rfn rfnc SIN({vb} {vrf} {fdm} 0 0 180)
VRFNC rfnc 0 SIN(0 {vrf} {fcm} 0 0 0)

* CORE AND IF LOAD
X1 vdd vss rfp rfn loa lob ifp ifn vbleed swgm_core
CIFP ifp 0 0.5p
CIFN ifn 0 0.5p

.control
set num_threads=1

* OPERATING POINT
* Pair A on and pair B off, as in core_tran.sp.
op
let op_i_b_ma = -i(vdd)*1e3
let op_v_xa = v(x1.xa)
let op_v_xb = v(x1.xb)
let op_v_ifp = v(ifp)
let op_v_sd3 = v(vdd) - v(x1.xa)
let op_v_sd1 = v(x1.xa) - v(ifp)
let op_v_ds7 = v(ifp) - v(vss)
print op_i_b_ma op_v_xa op_v_xb op_v_ifp op_v_sd3 op_v_sd1 op_v_ds7
* Device probes need the schematic names, which an extracted netlist does not keep.
if $?device_probes
  let op_vdsat3 = @n.x1.xm3.nsg13_lv_pmos[vdss]
  let op_vdsat1 = @n.x1.xm1.nsg13_lv_pmos[vdss]
  let op_id1_ma = @n.x1.xm1.nsg13_lv_pmos[ids]*1e3
  let op_gm1_ms = @n.x1.xm1.nsg13_lv_pmos[gm]*1e3
  let op_gds1_ms = @n.x1.xm1.nsg13_lv_pmos[gds]*1e3
  let op_gm_id1 = @n.x1.xm1.nsg13_lv_pmos[gm]/@n.x1.xm1.nsg13_lv_pmos[ids]
  let op_vth1 = @n.x1.xm1.nsg13_lv_pmos[vth]
  let op_vgs1 = @n.x1.xm1.nsg13_lv_pmos[vgs]
  let op_css1_ff = @n.x1.xm1.nsg13_lv_pmos[css]*1e15
  let op_cjs1_ff = @n.x1.xm1.nsg13_lv_pmos[cjs]*1e15
  let op_cgg1_ff = @n.x1.xm1.nsg13_lv_pmos[cgg]*1e15
  let op_cdd3_ff = @n.x1.xm3.nsg13_lv_pmos[cdd]*1e15
  let op_cjd3_ff = @n.x1.xm3.nsg13_lv_pmos[cjd]*1e15
  let op_cgg3_ff = @n.x1.xm3.nsg13_lv_pmos[cgg]*1e15
  let op_vth3 = @n.x1.xm3.nsg13_lv_pmos[vth]
  let op_gds3_ms = @n.x1.xm3.nsg13_lv_pmos[gds]*1e3
  let op_vdsat7 = @n.x1.xm7.nsg13_lv_nmos[vdss]
  let op_id7_ma = @n.x1.xm7.nsg13_lv_nmos[ids]*1e3
  let op_gds7_ms = @n.x1.xm7.nsg13_lv_nmos[gds]*1e3
  print op_vdsat3 op_vdsat1 op_vdsat7
  print op_id1_ma op_gm1_ms op_gds1_ms op_gm_id1 op_vth1 op_vgs1 op_vth3 op_gds3_ms
  print op_id7_ma op_gds7_ms
  print op_css1_ff op_cjs1_ff op_cgg1_ff op_cdd3_ff op_cjd3_ff op_cgg3_ff
end

* TRANSIENT
* The window is 20 ns to 120 ns. Saving starts at 19.9 ns so that the window edge can be interpolated.
if $?max_step = 0
  set max_step = 2p
end
tran $max_step 120n 19.9n $max_step
set wr_singlescale
set wr_vecnames
wrdata core_mcmrr.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd)
.endc
.end
