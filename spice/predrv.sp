.subckt predrv m mb p pb en_up en_dn sel pg ng vdd vss

* static controls
* sel_i and selb_i come from equal inverters, so db's edge kicks both enable gates alike and
* main and post keep the same delay
XMPS1 selb_i sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; holds selb_i against db's coupling, as XMPS2
XMNS1 selb_i sel vss vss sg13_lv_nmos w=0.5u l=0.13u   ; half the PMOS
XMPS2 sel_i selb_i vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; as XMPS1, matched paths
XMNS2 sel_i selb_i vss vss sg13_lv_nmos w=0.5u l=0.13u   ; half the PMOS
XMPU enub en_up vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; static level: small
XMNU enub en_up vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static level: small

* data select, db = !(sel ? pb : m)
* only m and pb are used; mb and p stay open. the data devices sit at the rails, so the
* unselected input sees the inner node alone
XMPA1 pa1 m vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2   ; 2x the NMOS, m input about 4 fF
XMPA2 db sel_i pa1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2   ; as its data device
XMNA2 db selb_i na1 vss sg13_lv_nmos w=0.8u l=0.13u   ; as its data device
XMNA1 na1 m vss vss sg13_lv_nmos w=0.8u l=0.13u   ; half the PMOS
XMPB1 pb1 pb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2   ; as XMPA1, matched paths
XMPB2 db selb_i pb1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2   ; as XMPA2
XMNB2 db sel_i nb1 vss sg13_lv_nmos w=0.8u l=0.13u   ; as XMNA2
XMNB1 nb1 pb vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as XMNA1
Cw_db db vss 1f   ; wire: about 8 um of Metal1

* pull-up gate, x = d & en_up
XMPX1 px1 enub vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2   ; static input at the rail, as XMPX2
XMPX2 x db px1 vdd sg13_lv_pmos w=4.0u l=0.13u ng=2   ; series pair acts as 2 um: x rise
XMNX1 x db vss vss sg13_lv_nmos w=1.0u l=0.13u   ; about as strong as the series pair
XMNX2 x enub vss vss sg13_lv_nmos w=0.5u l=0.13u   ; holds x low for a disabled slice

* pull-down gate, y = !(!d & en_dn)
XMPY1 y db vdd vdd sg13_lv_pmos w=1.3u l=0.13u   ; y rise into the ng inverter
XMPY2 y en_dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds y high for a disabled slice
XMNY2 y db ny1 vss sg13_lv_nmos w=1.3u l=0.13u ng=2   ; series pair acts as 0.65 um, data device at the output
XMNY1 ny1 en_dn vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2   ; static enable at the rail, as XMNY2

* leg gate drivers
XMPG_P pg x vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=4  ; 24 fF of leg gate: 52 ps edges at slow
XMPG_N pg x vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2  ; half the PMOS
XMNG_P ng y vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2   ; 15 fF of leg gate and its lane
XMNG_N ng y vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2   ; half the PMOS
Cw_pg pg vss 3f   ; wire: about 15 um of Metal2 to the leg's PMOS gate
Cw_ng ng vss 3f   ; wire: about 15 um of Metal2 to the leg's NMOS gate
.ends predrv
