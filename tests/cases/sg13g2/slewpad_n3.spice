* expected slewpad cards of tests/cases/sg13g2/sizing_n3.json (6 um Cf on the p ladder), in the
* card forms that matched in LVS: w total with ng fingers of at most 10 um, rppd bent every 20 um,
* cap_cmim top plate first; each line was compared with those forms
Xin1p inb IN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xin1n inb IN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Xin2p ina inb VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Xin2n ina inb VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
Xnandpa x ina VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Xnandpb x yb VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Xnandna x ina nandm VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
Xnandnb nandm yb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
Xnorpa norm ina VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
Xnorpb y pen norm VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
Xnorna y ina VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
Xnornb y pen VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
Xpenp pen x VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
Xpenn pen x VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
Xpdrvp pdrv pen VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1
Xpdrvn pdrv pen VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
Xybp yb y VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 m=1
Xybn yb y VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
Xndrvp ndrv yb VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 m=1
Xndrvn ndrv yb VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1
Xrp1 pdrv pg1 VSS rppd w=0.5u l=14.515u b=2 m=1
Xmpu1 pg1 pen VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xcfp1 pg1 VDD cap_cmim w=6u l=6u m=1
Xrp2 pg1 pg2 VSS rppd w=0.5u l=14.515u b=2 m=1
Xmpu2 pg2 pen VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xcfp2 pg2 VDD cap_cmim w=6u l=6u m=1
Xrp3 pg2 pg3 VSS rppd w=0.5u l=14.515u b=2 m=1
Xmpu3 pg3 pen VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xcfp3 pg3 VDD cap_cmim w=6u l=6u m=1
Xrn1 ndrv ng1 VSS rppd w=0.5u l=19.515u b=2 m=1
Xmpd1 ng1 yb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Xrn2 ng1 ng2 VSS rppd w=0.5u l=19.515u b=2 m=1
Xmpd2 ng2 yb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Xrn3 ng2 ng3 VSS rppd w=0.5u l=19.515u b=2 m=1
Xmpd3 ng3 yb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Xmp1 PAD pg1 VDD VDD sg13_hv_pmos w=100u l=0.5u ng=20 m=1
Xmn1 PAD ng1 VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
Xmp2 PAD pg2 VDD VDD sg13_hv_pmos w=100u l=0.5u ng=20 m=1
Xmn2 PAD ng2 VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
Xmp3 PAD pg3 VDD VDD sg13_hv_pmos w=100u l=0.5u ng=20 m=1
Xmn3 PAD ng3 VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1
