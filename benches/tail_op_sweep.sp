swgm_core tail saturation sweep over VB and VLOL, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../xschem/swgm_core.spice
.param vb=0.43 vlol=0.46
VDD vdd 0 1.2
VLOA loa 0 {vlol}
VLOB lob 0 1.2
VRFP rfp 0 {vb}
VRFN rfn 0 {vb}
* Bleed off, so that the sweep keeps the first-cut tail figures of the sizing note.
VBLEED vbleed 0 0
X1 vdd 0 rfp rfn loa lob ifp ifn vbleed swgm_core
.control
set num_threads=1
* XA follows VB, so the sweep trades V_SD3 against V_SD1 at each tail current
foreach vb 0.43 0.38 0.35 0.33 0.30
  alterparam vb=$vb
  foreach vl 0.50 0.48 0.46 0.44 0.42
    alterparam vlol=$vl
    reset
    op
    echo "vb $vb vlol $vl ib $&i(vdd) xa $&v(x1.xa) ifp $&v(ifp) vdsat3 $&@n.x1.xm3.nsg13_lv_pmos[vdss] gds3 $&@n.x1.xm3.nsg13_lv_pmos[gds] gm1 $&@n.x1.xm1.nsg13_lv_pmos[gm] gds1 $&@n.x1.xm1.nsg13_lv_pmos[gds]"
  end
end
.endc
.end
