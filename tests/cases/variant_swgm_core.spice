** swgm_core in finger form, written for tests/test_variants.py
.subckt other A B
XM1 A B A A sg13_lv_pmos w=9u l=9u ng=1 m=1
.ends
.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED
*.PININFO VDD:B VSS:B RFP:I RFN:I LOA:I LOB:I IFP:O IFN:O VBLEED:I
XM3 XA LOA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=20 as=0.8p ad=0.76p ps=4.6u pd=4.3u
XM6 XB LOB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=20 as=0.8p ad=0.76p ps=4.6u pd=4.3u
XM1 IFP RFP XA VDD sg13_lv_pmos w=6u l=0.15u ng=1 m=28 as=1.14p ad=1.36p ps=6.4u pd=8.0u
XM2 IFN RFN XA VDD sg13_lv_pmos w=6u l=0.15u ng=1 m=28 as=1.14p ad=1.36p ps=6.4u pd=8.0u
XM4 IFP RFN XB VDD sg13_lv_pmos w=6u l=0.15u ng=1 m=28 as=1.14p ad=1.36p ps=6.4u pd=8.0u
XM5 IFN RFP XB VDD sg13_lv_pmos w=6u l=0.15u ng=1 m=28 as=1.14p ad=1.36p ps=6.4u pd=8.0u
XRL1 IFP VSS VSS rppd w=2e-6 l=19.89e-6 m=1 b=0
XRL2 IFN VSS VSS rppd w=2e-6 l=19.89e-6 m=1 b=0
XM7 IFP VBLEED VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=12 as=1.2p ad=0.95p ps=7.14667u pd=5.38u
XM8 IFN VBLEED VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=12 as=1.2p ad=0.95p ps=7.14667u pd=5.38u
.ends
