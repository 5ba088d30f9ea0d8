* predrv: one slice's pre-driver.
*   d = sel ? pb : m   (pb is the inverted post-cursor);  pg = !(d & en_up);  ng = !(d | !en_dn)
*   so the leg's PMOS pulls the pad up when d & en_up, its NMOS pulls down when !d & en_dn, and a
*   slice with both enables low is tri-stated (pg high, ng low).
* Ports: m mb p pb en_up en_dn sel pg ng vdd vss
* Budget: 20-80 % edges <= 60 ps into one leg's
*   gates of sst_out at slow; main and post paths matched (leg skew budget 10 ps); modest input
*   capacitance, since each mux2 output line drives 16 of these inputs.
* Structure, three stages from the data input to each gate of the leg:
*   1. two identical tri-state inverters share node db: the one fed m is on while sel is low,
*      the one fed pb is on while sel is high, so db = !d.  Main and post take the same path
*      through the same device sizes.  Their enable gates are driven alike, sel_i and selb_i
*      each from an equal local inverter, so that the kick that db's edge couples onto the
*      enable gates is the same in both paths.  Only m and pb are used: mb and p stay
*      unconnected (dm and dmb are still loaded equally, since the N side takes m = dmb).
*   2. pg path: NOR2(db, !en_up) = d & en_up;  ng path: NAND2(db, en_dn) = !(!d & en_dn).
*   3. an inverter into each gate of the leg: pg = !(d & en_up), ng = !d & en_dn.
*   en_up, en_dn and sel are static; their local inverters are small.
* Loads (sst_out): the leg's PMOS, 26.4 um, about 40 fF of gate; its NMOS, 9.6 um, about 15 fF.
* Sizing: the final inverters are set by the slow-corner edge (predrv bench, 40 ps 20-80 %
*   input edges through 200 ohm: worst 20-80 % edge 54 ps at slow, 40 ps at tt, 32 ps at fast);
*   the tri-state inverters by the input capacitance of m (about 6 fF, so a mux2 line carries
*   16 x 6 fF plus its wire).  Main/post skew 0.6 ps or less at the three corners.
.subckt predrv m mb p pb en_up en_dn sel pg ng vdd vss
* static controls: selb_i = !sel, sel_i = !selb_i, enub = !en_up, endn_i = !!en_dn
XMPS1 selb_i sel vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; static; holds selb_i against db's coupling, equal to the next
XMNS1 selb_i sel vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static; half the PMOS
XMPS2 sel_i selb_i vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; static; same drive as selb_i's inverter (matched paths)
XMNS2 sel_i selb_i vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static; half the PMOS
XMPU enub en_up vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; static level: small
XMNU enub en_up vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static level: small
* stage 1: main tri-state inverter (on while sel low); data devices at the rails, so the
* unselected input sees only the inner node, not db
XMPA1 pa1 m vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2   ; data PMOS: 2x the NMOS for balanced edges at db; m input about 5 fF
XMPA2 db sel_i pa1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2   ; enable PMOS: as wide as its data device in the stack
XMNA2 db selb_i na1 vss sg13_lv_nmos w=1.2u l=0.13u   ; enable NMOS: as wide as its data device
XMNA1 na1 m vss vss sg13_lv_nmos w=1.2u l=0.13u   ; data NMOS
* stage 1: post tri-state inverter (on while sel high), identical to the main one
XMPB1 pb1 pb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2   ; as the main data PMOS (matched paths)
XMPB2 db selb_i pb1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2   ; as the main enable PMOS
XMNB2 db sel_i nb1 vss sg13_lv_nmos w=1.2u l=0.13u   ; as the main enable NMOS
XMNB1 nb1 pb vss vss sg13_lv_nmos w=1.2u l=0.13u   ; as the main data NMOS
Cw_db db vss 1f   ; wire: db to the NOR and NAND inputs, about 8 um of Metal1
* stage 2, pg path: x = NOR2(db, enub) = d & en_up
XMPX1 px1 enub vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2   ; series PMOS, static input at the rail: as wide as the data PMOS
XMPX2 x db px1 vdd sg13_lv_pmos w=6.0u l=0.13u ng=2   ; series pair of 6 um acts as 3 um: x rise into the pg inverter
XMNX1 x db vss vss sg13_lv_nmos w=1.5u l=0.13u   ; x fall: one NMOS about as strong as the series PMOS pair
XMNX2 x enub vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static input: holds x low for a disabled slice
* stage 2, ng path: y = NAND2(db, en_dn) = !(!d & en_dn)
XMPY1 y db vdd vdd sg13_lv_pmos w=1.6u l=0.13u   ; y rise: one PMOS into the ng inverter
XMPY2 y en_dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; static input: holds y high for a disabled slice
XMNY2 y db ny1 vss sg13_lv_nmos w=1.6u l=0.13u ng=2   ; series NMOS pair of 1.6 um acts as 0.8 um, data device at the output
XMNY1 ny1 en_dn vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2   ; static enable at the rail, as wide as the data device
* stage 3: final inverters into the leg's gates
XMPG_P pg x vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=4  ; pg rise (leg PMOS off) into about 40 fF: 2x the NMOS
XMPG_N pg x vss vss sg13_lv_nmos w=5.0u l=0.13u ng=2  ; pg fall (leg PMOS on) into about 40 fF
XMNG_P ng y vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2   ; ng rise (leg NMOS on) into about 15 fF of NMOS gate
XMNG_N ng y vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2   ; ng fall (leg NMOS off): half the PMOS
Cw_pg pg vss 3f   ; wire: about 15 um of Metal2 to the leg's PMOS gate
Cw_ng ng vss 3f   ; wire: about 15 um of Metal2 to the leg's NMOS gate
.ends predrv
