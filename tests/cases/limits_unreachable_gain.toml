# The locked limits with the gain row raised to 20 dB, which no sizing reaches.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"           # low rppd sheet resistance, lowest load resistance
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"           # high rppd sheet resistance, highest output common mode
cap = "bcs"

# BINDING ROWS

[[spec]]
name = "cg_db"
figure = "cg.cg_db"
min = 20
unit = "dB"
about = "voltage conversion gain, differential IF over differential RF at the pins, f_LO = 1 GHz, IF = 5 MHz, P_RF = -30 dBm"

[[spec]]
name = "core_current_ma"
figure = "cg.core_current_ma"
max = 2.5
unit = "mA"
about = "mean current into the core supply pin VDD over the measurement window, LO running at 1 GHz, bias branches included"

[[spec]]
name = "iip3_dbm"
figure = "iip3.iip3_dbm"
min = -5
unit = "dBm"
about = "two tones at 1.006 and 1.008 GHz, -25 dBm each, f_LO = 1 GHz, IF tones at 6 and 8 MHz, worse IM3 product (4 or 10 MHz), power referred to 100 ohm differential at the pins"

[[spec]]
name = "mcmrr_db"
figure = "mcmrr.mcmrr_db"
min = 30
samples = 40
statistic = "3sigma"
unit = "dB"
about = "differential conversion gain (1.020 GHz tone) over common-mode-to-differential conversion gain (1.030 GHz tone on both inputs), f_LO = 1 GHz, -30 dBm each, mean minus 3 sigma of the dB figure over 40 samples"

[[spec]]
name = "cg_drop_db"
figure = "losweep.cg_drop_db"
max = 1
unit = "dB"
about = "conversion gain at f_LO = 0.5 GHz minus conversion gain at f_LO = 1 GHz, IF = 5 MHz in both"

[[spec]]
name = "core_area_um2"
figure = "swgm_core.area_um2"
max = 20000
unit = "um2"
about = "bounding box of the mixer core layout, guard rings included"

# STRETCH ROWS

[[spec]]
name = "nf_dsb_db"
figure = "nf.nf_dsb_db"
max = 14
stretch = true
corners = ["tt"]
reason = "noise figure is specified at the typical corner only"
unit = "dB"
about = "double-sideband noise figure at IF = 5 MHz from a 100 ohm differential source, transient with trnoise sources sized by .noise"

[[spec]]
name = "flicker_corner_khz"
figure = "noise.flicker_corner_khz"
max = 500
stretch = true
unit = "kHz"
about = "IF frequency where the 1/f part of the output noise equals the white floor, static .noise with one switch held on"

[[spec]]
name = "lo_if_feedthrough_dbc"
figure = "cg.lo_if_feedthrough_dbc"
max = -40
stretch = true
unit = "dBc"
about = "differential IF output at f_LO relative to the IF tone, P_RF = -30 dBm"
