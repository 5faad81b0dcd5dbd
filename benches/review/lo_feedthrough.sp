R22 LO-to-IF feedthrough of the core, tt, {{ variant }}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include {{ core }}

* SUPPLY AND CORE
VDD vdd 0 {{ vdd }}
XCORE vdd 0 rfp rfn loa lob ifp ifn swgm_core
CIFP ifp 0 {{ c_if }}
CIFN ifn 0 {{ c_if }}

* RF, DIFFERENTIAL AT THE PINS
VRFP rfp 0 dc {{ vb }} sin({{ vb }} {{ rf_amplitude / 2 }} {{ f_rf }})
VRFN rfn 0 dc {{ vb }} sin({{ vb }} {{ -rf_amplitude / 2 }} {{ f_rf }})

* LO TRAPEZOIDS, TAIL ON WHILE LOW
VLOA loa 0 pulse({{ vdd }} {{ vlol }} 0 {{ edge }} {{ edge }} {{ flat }} {{ period }})
VLOB lob 0 pulse({{ vdd }} {{ vlol }} {{ period / 2 }} {{ edge }} {{ edge }} {{ flat }} {{ period }})

.control
set num_threads=1
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(ifp) v(ifn)
wrdata wave.txt v(ifp) v(ifn)
.endc
.end
