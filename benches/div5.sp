div5 bench: divide-by-5 from a real clkbuf into its whole loads; reset phase; set-up margin
* What it runs (9 ns, supply ramped 0 -> vdd over the first 1 ns so that the operating point is
* the unique all-off one; clkbuf's delay settles to 0.3 ps by 3.2 ns, so every divider figure is
* taken after 3.3 ns):
* - Clock: a CML-like differential 1.5 GHz clock, 0.7 V to 1.1 V a side, 60 ps 20-80 % edges,
*   through 50 ohm a side into clkbuf (spice/clkbuf.sp), whose ck/ckb carry the whole clock
*   load of the lane: this div5, two ser5, rtm and two mux2 from their own files (data inputs
*   tied static, mux outputs loaded with 150 fF each as their pre-driver load) and 200 um of
*   Metal2/3 spine a phase.
* - ck300 drives the clock pins of 35 standard-cell flops of the kit (sg13g2_dfrbpq_1, the
*   gearbox's) and 300 um of Metal2; ld drives the ld inputs of the two ser5 and 100 um of Metal2.
* - rstn: released as a reset synchroniser releases it, by a kit standard-cell flop
*   (sg13g2_dfrbpq_1) on ck with D high, whose asynchronous clear is the bench's reset request
*   (through 50 ohm, 50 ps edge, released at 3.9 ns). rstn thus rises one clock-to-q after a ck
*   rising edge; the header of div5 says the next ck rising edge raises ck300 and the fourth ld.
* - Set-up of the block's two flops (div5_dff, clear; div5_dffs, set): for each, 16 copies with
*   D rising and 16 with D falling, each D driven by an inverter of the NOR2's drive (0.8u/1.4u)
*   from its own source through 50 ohm, arriving about 220 ps down to 40 ps before the capture
*   edge in 12 ps steps (the inverter's delay moves the whole grid by up to 25 ps with the corner;
*   each copy's own D crossing is measured; a set-up under the grid's end is reported as the
*   grid's end, which only makes the fast corner's margin look smaller). They are
*   clocked by a differential source through 50 ohm with 48 ps 20-80 % edges (clkbuf's edge at
*   slow is 48 to 52 ps), so the capture edge sits at 4.0 ns at every corner. A copy counts as
*   captured when its clock-to-q is within 1.1 x that of the earliest copy (10 % push-out); a
*   copy that misses takes the data one period later, so every measure has its crossing.
* Figures:
*   div5_period_ns      ck300 rising to rising
*   div5_ld_width_ps    ld high time at vdd/2 (one ck period: 666.7 ps)
*   div5_ld_delay_ns    ck300 rising to ld rising (3 ck periods: 2.0 ns)
*   div5_ck300_edge_ps  worst 20-80 % edge of ck300 into its load (no budget; clean edges)
*   div5_ld_edge_ps     worst 20-80 % edge of ld into its load (no budget)
*   div5_cq_ps          worst clock-to-D of the tightest full-period paths, ck rising at vdd/2 to
*                       the D of A or of L (each after its NOR2) at vdd/2, both directions
*   div5_setup_ps       worst set-up of the two flops, D rising or falling (10 % push-out)
*   div5_margin_ps      666.7 - div5_cq_ps - div5_setup_ps (R10 of the design review)
*   div5_reset_ok       1 when ck300 first rises within half a period after the first ck rising
*                       edge after rstn rises, and ld first rises 3 to 3.5 ck periods after it
.include spice/clkbuf.sp
.include spice/div5.sp
.include spice/ser5.sp
.include spice/rtm.sp
.include spice/mux2.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 PWL(0 0 1n {vdd})   ; supply ramp, see above
VSS vss 0 0

* --- clock source and clkbuf
VCP sp 0 PULSE(0.7 1.1 100p 100p 100p 233.333p 666.667p)   ; ckin_p: 50 % duty at the 0.9 V crossings
VCN sn 0 PULSE(1.1 0.7 100p 100p 100p 233.333p 666.667p)   ; ckin_n: complement
RSP sp inp 50   ; source impedance
RSN sn inn 50   ; source impedance
XCB inp inn ck ckb vdd vss clkbuf

* --- the block
XD ck ckb rstn ck300 ld vdd vss div5

* --- rest of the clock load; ser5 also load ld
XSE vss vdd vss vdd vss ld ck ckb qe vdd vss ser5    ; serialiser E, data static
XSO vdd vss vdd vss vdd ld ck ckb qo vdd vss ser5    ; serialiser O, data static
XRT qe qo ck ckb em om ep op vdd vss rtm             ; retiming
XMM em om ck ckb ym ymb vdd vss mux2                 ; main mux
XMP op ep ck ckb yp ypb vdd vss mux2                 ; post mux
CLM ym vss 150f    ; pre-driver load stand-in (off the clock path)
CLMB ymb vss 150f  ; as above
CLP yp vss 150f    ; as above
CLPB ypb vss 150f  ; as above
CWS ck vss 40f     ; wire: 200 um of Metal2/3 clock spine at 0.2 fF/um
CWSB ckb vss 40f   ; wire: 200 um of Metal2/3 clock spine at 0.2 fF/um
CWL ld vss 20f     ; wire: 100 um of Metal2 to the two ser5
CW3 ck300 vss 60f  ; wire: 300 um of Metal2 to the gearbox's clock pins

* --- reset: request through 50 ohm, released on ck by a kit standard-cell flop
VRQ rq 0 PWL(0 0 3.9n 0 3.95n {vdd})   ; reset request, released at 3.9 ns
RRQ rq rqi 50                           ; source impedance
XRS rstn ck vdd rqi vdd vss sg13g2_dfrbpq_1   ; Q=rstn, CLK=ck, D high, RESET_B=request

* --- ck300 load: clock pins of 35 gearbox flops (the kit's sg13g2_dfrbpq_1), D low, no clear
* Generated by benches/gen/gen_div5.py: edit that script, not this deck.
XG0 gq0 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG1 gq1 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG2 gq2 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG3 gq3 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG4 gq4 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG5 gq5 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG6 gq6 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG7 gq7 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG8 gq8 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG9 gq9 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG10 gq10 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG11 gq11 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG12 gq12 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG13 gq13 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG14 gq14 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG15 gq15 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG16 gq16 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG17 gq17 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG18 gq18 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG19 gq19 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG20 gq20 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG21 gq21 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG22 gq22 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG23 gq23 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG24 gq24 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG25 gq25 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG26 gq26 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG27 gq27 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG28 gq28 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG29 gq29 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG30 gq30 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG31 gq31 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG32 gq32 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG33 gq33 ck300 vss vdd vdd vss sg13g2_dfrbpq_1
XG34 gq34 ck300 vss vdd vdd vss sg13g2_dfrbpq_1

* --- set-up copies: clock from a source, capture edge at 4.0 ns (vdd/2 crossing)
VKC kc 0 PULSE(0 {vdd} 0.626667n 80p 80p 253.333p 666.667p)   ; 48 ps 20-80 %, rising through vdd/2 at 0.667 ns + k T
VKB kb 0 PULSE({vdd} 0 0.626667n 80p 80p 253.333p 666.667p)   ; complement
RKC kc ckc 50   ; source impedance
RKB kb ckbc 50  ; source impedance
CKC ckc vss 40f   ; wire: 200 um of spine, as the lane's clock
CKB ckbc vss 40f  ; wire: 200 um of spine
* copy k: its D crosses vdd/2 about (150 - 10 k) ps before the capture edge; the source edge
* starts 55 ps earlier still (30 ps to mid-ramp, about 25 ps of inverter)
VSr0 sr0 0 PWL(0 {vdd} 3.6950n {vdd} 3.7550n 0)
RSr0 sr0 ir0 50
XINr0 dr0 ir0 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr0 dr0 ir0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr0 dr0 ckc ckbc vdd qr0 vdd vss div5_dff
VSr1 sr1 0 PWL(0 {vdd} 3.7070n {vdd} 3.7670n 0)
RSr1 sr1 ir1 50
XINr1 dr1 ir1 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr1 dr1 ir1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr1 dr1 ckc ckbc vdd qr1 vdd vss div5_dff
VSr2 sr2 0 PWL(0 {vdd} 3.7190n {vdd} 3.7790n 0)
RSr2 sr2 ir2 50
XINr2 dr2 ir2 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr2 dr2 ir2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr2 dr2 ckc ckbc vdd qr2 vdd vss div5_dff
VSr3 sr3 0 PWL(0 {vdd} 3.7310n {vdd} 3.7910n 0)
RSr3 sr3 ir3 50
XINr3 dr3 ir3 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr3 dr3 ir3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr3 dr3 ckc ckbc vdd qr3 vdd vss div5_dff
VSr4 sr4 0 PWL(0 {vdd} 3.7430n {vdd} 3.8030n 0)
RSr4 sr4 ir4 50
XINr4 dr4 ir4 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr4 dr4 ir4 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr4 dr4 ckc ckbc vdd qr4 vdd vss div5_dff
VSr5 sr5 0 PWL(0 {vdd} 3.7550n {vdd} 3.8150n 0)
RSr5 sr5 ir5 50
XINr5 dr5 ir5 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr5 dr5 ir5 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr5 dr5 ckc ckbc vdd qr5 vdd vss div5_dff
VSr6 sr6 0 PWL(0 {vdd} 3.7670n {vdd} 3.8270n 0)
RSr6 sr6 ir6 50
XINr6 dr6 ir6 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr6 dr6 ir6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr6 dr6 ckc ckbc vdd qr6 vdd vss div5_dff
VSr7 sr7 0 PWL(0 {vdd} 3.7790n {vdd} 3.8390n 0)
RSr7 sr7 ir7 50
XINr7 dr7 ir7 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr7 dr7 ir7 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr7 dr7 ckc ckbc vdd qr7 vdd vss div5_dff
VSr8 sr8 0 PWL(0 {vdd} 3.7910n {vdd} 3.8510n 0)
RSr8 sr8 ir8 50
XINr8 dr8 ir8 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr8 dr8 ir8 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr8 dr8 ckc ckbc vdd qr8 vdd vss div5_dff
VSr9 sr9 0 PWL(0 {vdd} 3.8030n {vdd} 3.8630n 0)
RSr9 sr9 ir9 50
XINr9 dr9 ir9 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr9 dr9 ir9 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr9 dr9 ckc ckbc vdd qr9 vdd vss div5_dff
VSr10 sr10 0 PWL(0 {vdd} 3.8150n {vdd} 3.8750n 0)
RSr10 sr10 ir10 50
XINr10 dr10 ir10 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr10 dr10 ir10 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr10 dr10 ckc ckbc vdd qr10 vdd vss div5_dff
VSr11 sr11 0 PWL(0 {vdd} 3.8270n {vdd} 3.8870n 0)
RSr11 sr11 ir11 50
XINr11 dr11 ir11 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr11 dr11 ir11 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr11 dr11 ckc ckbc vdd qr11 vdd vss div5_dff
VSr12 sr12 0 PWL(0 {vdd} 3.8390n {vdd} 3.8990n 0)
RSr12 sr12 ir12 50
XINr12 dr12 ir12 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr12 dr12 ir12 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr12 dr12 ckc ckbc vdd qr12 vdd vss div5_dff
VSr13 sr13 0 PWL(0 {vdd} 3.8510n {vdd} 3.9110n 0)
RSr13 sr13 ir13 50
XINr13 dr13 ir13 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr13 dr13 ir13 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr13 dr13 ckc ckbc vdd qr13 vdd vss div5_dff
VSr14 sr14 0 PWL(0 {vdd} 3.8630n {vdd} 3.9230n 0)
RSr14 sr14 ir14 50
XINr14 dr14 ir14 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr14 dr14 ir14 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr14 dr14 ckc ckbc vdd qr14 vdd vss div5_dff
VSr15 sr15 0 PWL(0 {vdd} 3.8750n {vdd} 3.9350n 0)
RSr15 sr15 ir15 50
XINr15 dr15 ir15 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPr15 dr15 ir15 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFr15 dr15 ckc ckbc vdd qr15 vdd vss div5_dff
VSf0 sf0 0 PWL(0 0 3.6950n 0 3.7550n {vdd})
RSf0 sf0 if0 50
XINf0 df0 if0 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf0 df0 if0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf0 df0 ckc ckbc vdd qf0 vdd vss div5_dff
VSf1 sf1 0 PWL(0 0 3.7070n 0 3.7670n {vdd})
RSf1 sf1 if1 50
XINf1 df1 if1 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf1 df1 if1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf1 df1 ckc ckbc vdd qf1 vdd vss div5_dff
VSf2 sf2 0 PWL(0 0 3.7190n 0 3.7790n {vdd})
RSf2 sf2 if2 50
XINf2 df2 if2 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf2 df2 if2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf2 df2 ckc ckbc vdd qf2 vdd vss div5_dff
VSf3 sf3 0 PWL(0 0 3.7310n 0 3.7910n {vdd})
RSf3 sf3 if3 50
XINf3 df3 if3 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf3 df3 if3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf3 df3 ckc ckbc vdd qf3 vdd vss div5_dff
VSf4 sf4 0 PWL(0 0 3.7430n 0 3.8030n {vdd})
RSf4 sf4 if4 50
XINf4 df4 if4 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf4 df4 if4 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf4 df4 ckc ckbc vdd qf4 vdd vss div5_dff
VSf5 sf5 0 PWL(0 0 3.7550n 0 3.8150n {vdd})
RSf5 sf5 if5 50
XINf5 df5 if5 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf5 df5 if5 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf5 df5 ckc ckbc vdd qf5 vdd vss div5_dff
VSf6 sf6 0 PWL(0 0 3.7670n 0 3.8270n {vdd})
RSf6 sf6 if6 50
XINf6 df6 if6 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf6 df6 if6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf6 df6 ckc ckbc vdd qf6 vdd vss div5_dff
VSf7 sf7 0 PWL(0 0 3.7790n 0 3.8390n {vdd})
RSf7 sf7 if7 50
XINf7 df7 if7 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf7 df7 if7 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf7 df7 ckc ckbc vdd qf7 vdd vss div5_dff
VSf8 sf8 0 PWL(0 0 3.7910n 0 3.8510n {vdd})
RSf8 sf8 if8 50
XINf8 df8 if8 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf8 df8 if8 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf8 df8 ckc ckbc vdd qf8 vdd vss div5_dff
VSf9 sf9 0 PWL(0 0 3.8030n 0 3.8630n {vdd})
RSf9 sf9 if9 50
XINf9 df9 if9 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf9 df9 if9 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf9 df9 ckc ckbc vdd qf9 vdd vss div5_dff
VSf10 sf10 0 PWL(0 0 3.8150n 0 3.8750n {vdd})
RSf10 sf10 if10 50
XINf10 df10 if10 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf10 df10 if10 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf10 df10 ckc ckbc vdd qf10 vdd vss div5_dff
VSf11 sf11 0 PWL(0 0 3.8270n 0 3.8870n {vdd})
RSf11 sf11 if11 50
XINf11 df11 if11 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf11 df11 if11 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf11 df11 ckc ckbc vdd qf11 vdd vss div5_dff
VSf12 sf12 0 PWL(0 0 3.8390n 0 3.8990n {vdd})
RSf12 sf12 if12 50
XINf12 df12 if12 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf12 df12 if12 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf12 df12 ckc ckbc vdd qf12 vdd vss div5_dff
VSf13 sf13 0 PWL(0 0 3.8510n 0 3.9110n {vdd})
RSf13 sf13 if13 50
XINf13 df13 if13 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf13 df13 if13 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf13 df13 ckc ckbc vdd qf13 vdd vss div5_dff
VSf14 sf14 0 PWL(0 0 3.8630n 0 3.9230n {vdd})
RSf14 sf14 if14 50
XINf14 df14 if14 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf14 df14 if14 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf14 df14 ckc ckbc vdd qf14 vdd vss div5_dff
VSf15 sf15 0 PWL(0 0 3.8750n 0 3.9350n {vdd})
RSf15 sf15 if15 50
XINf15 df15 if15 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPf15 df15 if15 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFf15 df15 ckc ckbc vdd qf15 vdd vss div5_dff
VSsr0 ssr0 0 PWL(0 {vdd} 3.6950n {vdd} 3.7550n 0)
RSsr0 ssr0 isr0 50
XINsr0 dsr0 isr0 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr0 dsr0 isr0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr0 dsr0 ckc ckbc vss qsr0 vdd vss div5_dffs
VSsr1 ssr1 0 PWL(0 {vdd} 3.7070n {vdd} 3.7670n 0)
RSsr1 ssr1 isr1 50
XINsr1 dsr1 isr1 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr1 dsr1 isr1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr1 dsr1 ckc ckbc vss qsr1 vdd vss div5_dffs
VSsr2 ssr2 0 PWL(0 {vdd} 3.7190n {vdd} 3.7790n 0)
RSsr2 ssr2 isr2 50
XINsr2 dsr2 isr2 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr2 dsr2 isr2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr2 dsr2 ckc ckbc vss qsr2 vdd vss div5_dffs
VSsr3 ssr3 0 PWL(0 {vdd} 3.7310n {vdd} 3.7910n 0)
RSsr3 ssr3 isr3 50
XINsr3 dsr3 isr3 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr3 dsr3 isr3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr3 dsr3 ckc ckbc vss qsr3 vdd vss div5_dffs
VSsr4 ssr4 0 PWL(0 {vdd} 3.7430n {vdd} 3.8030n 0)
RSsr4 ssr4 isr4 50
XINsr4 dsr4 isr4 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr4 dsr4 isr4 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr4 dsr4 ckc ckbc vss qsr4 vdd vss div5_dffs
VSsr5 ssr5 0 PWL(0 {vdd} 3.7550n {vdd} 3.8150n 0)
RSsr5 ssr5 isr5 50
XINsr5 dsr5 isr5 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr5 dsr5 isr5 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr5 dsr5 ckc ckbc vss qsr5 vdd vss div5_dffs
VSsr6 ssr6 0 PWL(0 {vdd} 3.7670n {vdd} 3.8270n 0)
RSsr6 ssr6 isr6 50
XINsr6 dsr6 isr6 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr6 dsr6 isr6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr6 dsr6 ckc ckbc vss qsr6 vdd vss div5_dffs
VSsr7 ssr7 0 PWL(0 {vdd} 3.7790n {vdd} 3.8390n 0)
RSsr7 ssr7 isr7 50
XINsr7 dsr7 isr7 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr7 dsr7 isr7 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr7 dsr7 ckc ckbc vss qsr7 vdd vss div5_dffs
VSsr8 ssr8 0 PWL(0 {vdd} 3.7910n {vdd} 3.8510n 0)
RSsr8 ssr8 isr8 50
XINsr8 dsr8 isr8 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr8 dsr8 isr8 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr8 dsr8 ckc ckbc vss qsr8 vdd vss div5_dffs
VSsr9 ssr9 0 PWL(0 {vdd} 3.8030n {vdd} 3.8630n 0)
RSsr9 ssr9 isr9 50
XINsr9 dsr9 isr9 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr9 dsr9 isr9 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr9 dsr9 ckc ckbc vss qsr9 vdd vss div5_dffs
VSsr10 ssr10 0 PWL(0 {vdd} 3.8150n {vdd} 3.8750n 0)
RSsr10 ssr10 isr10 50
XINsr10 dsr10 isr10 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr10 dsr10 isr10 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr10 dsr10 ckc ckbc vss qsr10 vdd vss div5_dffs
VSsr11 ssr11 0 PWL(0 {vdd} 3.8270n {vdd} 3.8870n 0)
RSsr11 ssr11 isr11 50
XINsr11 dsr11 isr11 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr11 dsr11 isr11 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr11 dsr11 ckc ckbc vss qsr11 vdd vss div5_dffs
VSsr12 ssr12 0 PWL(0 {vdd} 3.8390n {vdd} 3.8990n 0)
RSsr12 ssr12 isr12 50
XINsr12 dsr12 isr12 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr12 dsr12 isr12 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr12 dsr12 ckc ckbc vss qsr12 vdd vss div5_dffs
VSsr13 ssr13 0 PWL(0 {vdd} 3.8510n {vdd} 3.9110n 0)
RSsr13 ssr13 isr13 50
XINsr13 dsr13 isr13 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr13 dsr13 isr13 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr13 dsr13 ckc ckbc vss qsr13 vdd vss div5_dffs
VSsr14 ssr14 0 PWL(0 {vdd} 3.8630n {vdd} 3.9230n 0)
RSsr14 ssr14 isr14 50
XINsr14 dsr14 isr14 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr14 dsr14 isr14 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr14 dsr14 ckc ckbc vss qsr14 vdd vss div5_dffs
VSsr15 ssr15 0 PWL(0 {vdd} 3.8750n {vdd} 3.9350n 0)
RSsr15 ssr15 isr15 50
XINsr15 dsr15 isr15 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsr15 dsr15 isr15 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsr15 dsr15 ckc ckbc vss qsr15 vdd vss div5_dffs
VSsf0 ssf0 0 PWL(0 0 3.6950n 0 3.7550n {vdd})
RSsf0 ssf0 isf0 50
XINsf0 dsf0 isf0 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf0 dsf0 isf0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf0 dsf0 ckc ckbc vss qsf0 vdd vss div5_dffs
VSsf1 ssf1 0 PWL(0 0 3.7070n 0 3.7670n {vdd})
RSsf1 ssf1 isf1 50
XINsf1 dsf1 isf1 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf1 dsf1 isf1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf1 dsf1 ckc ckbc vss qsf1 vdd vss div5_dffs
VSsf2 ssf2 0 PWL(0 0 3.7190n 0 3.7790n {vdd})
RSsf2 ssf2 isf2 50
XINsf2 dsf2 isf2 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf2 dsf2 isf2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf2 dsf2 ckc ckbc vss qsf2 vdd vss div5_dffs
VSsf3 ssf3 0 PWL(0 0 3.7310n 0 3.7910n {vdd})
RSsf3 ssf3 isf3 50
XINsf3 dsf3 isf3 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf3 dsf3 isf3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf3 dsf3 ckc ckbc vss qsf3 vdd vss div5_dffs
VSsf4 ssf4 0 PWL(0 0 3.7430n 0 3.8030n {vdd})
RSsf4 ssf4 isf4 50
XINsf4 dsf4 isf4 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf4 dsf4 isf4 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf4 dsf4 ckc ckbc vss qsf4 vdd vss div5_dffs
VSsf5 ssf5 0 PWL(0 0 3.7550n 0 3.8150n {vdd})
RSsf5 ssf5 isf5 50
XINsf5 dsf5 isf5 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf5 dsf5 isf5 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf5 dsf5 ckc ckbc vss qsf5 vdd vss div5_dffs
VSsf6 ssf6 0 PWL(0 0 3.7670n 0 3.8270n {vdd})
RSsf6 ssf6 isf6 50
XINsf6 dsf6 isf6 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf6 dsf6 isf6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf6 dsf6 ckc ckbc vss qsf6 vdd vss div5_dffs
VSsf7 ssf7 0 PWL(0 0 3.7790n 0 3.8390n {vdd})
RSsf7 ssf7 isf7 50
XINsf7 dsf7 isf7 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf7 dsf7 isf7 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf7 dsf7 ckc ckbc vss qsf7 vdd vss div5_dffs
VSsf8 ssf8 0 PWL(0 0 3.7910n 0 3.8510n {vdd})
RSsf8 ssf8 isf8 50
XINsf8 dsf8 isf8 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf8 dsf8 isf8 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf8 dsf8 ckc ckbc vss qsf8 vdd vss div5_dffs
VSsf9 ssf9 0 PWL(0 0 3.8030n 0 3.8630n {vdd})
RSsf9 ssf9 isf9 50
XINsf9 dsf9 isf9 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf9 dsf9 isf9 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf9 dsf9 ckc ckbc vss qsf9 vdd vss div5_dffs
VSsf10 ssf10 0 PWL(0 0 3.8150n 0 3.8750n {vdd})
RSsf10 ssf10 isf10 50
XINsf10 dsf10 isf10 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf10 dsf10 isf10 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf10 dsf10 ckc ckbc vss qsf10 vdd vss div5_dffs
VSsf11 ssf11 0 PWL(0 0 3.8270n 0 3.8870n {vdd})
RSsf11 ssf11 isf11 50
XINsf11 dsf11 isf11 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf11 dsf11 isf11 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf11 dsf11 ckc ckbc vss qsf11 vdd vss div5_dffs
VSsf12 ssf12 0 PWL(0 0 3.8390n 0 3.8990n {vdd})
RSsf12 ssf12 isf12 50
XINsf12 dsf12 isf12 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf12 dsf12 isf12 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf12 dsf12 ckc ckbc vss qsf12 vdd vss div5_dffs
VSsf13 ssf13 0 PWL(0 0 3.8510n 0 3.9110n {vdd})
RSsf13 ssf13 isf13 50
XINsf13 dsf13 isf13 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf13 dsf13 isf13 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf13 dsf13 ckc ckbc vss qsf13 vdd vss div5_dffs
VSsf14 ssf14 0 PWL(0 0 3.8630n 0 3.9230n {vdd})
RSsf14 ssf14 isf14 50
XINsf14 dsf14 isf14 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf14 dsf14 isf14 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf14 dsf14 ckc ckbc vss qsf14 vdd vss div5_dffs
VSsf15 ssf15 0 PWL(0 0 3.8750n 0 3.9350n {vdd})
RSsf15 ssf15 isf15 50
XINsf15 dsf15 isf15 vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS
XIPsf15 dsf15 isf15 vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series
XFsf15 dsf15 ckc ckbc vss qsf15 vdd vss div5_dffs

.tran 10p 9n

* --- divider figures
.meas tran t300a when v(ck300)='vdd/2' rise=1 td=3.5n
.meas tran t300b when v(ck300)='vdd/2' rise=2 td=3.5n
.meas tran tldr when v(ld)='vdd/2' rise=1 td=3.5n
.meas tran tldf when v(ld)='vdd/2' fall=1 td=3.5n
.meas tran div5_period_ns param='(t300b - t300a)*1e9'
.meas tran div5_ld_width_ps param='(tldf - tldr)*1e12'
.meas tran div5_ld_delay_ns param='(tldr - t300a)*1e9'
* --- output edges, 20-80 % (both nets are low and still at 3.5 ns: reset)
.meas tran c3r20 when v(ck300)='0.2*vdd' rise=1 td=3.5n
.meas tran c3r80 when v(ck300)='0.8*vdd' rise=1 td=3.5n
.meas tran c3f80 when v(ck300)='0.8*vdd' fall=1 td=3.5n
.meas tran c3f20 when v(ck300)='0.2*vdd' fall=1 td=3.5n
.meas tran div5_ck300_edge_ps param='max(c3r80 - c3r20, c3f20 - c3f80)*1e12'
.meas tran ldr20 when v(ld)='0.2*vdd' rise=1 td=3.5n
.meas tran ldr80 when v(ld)='0.8*vdd' rise=1 td=3.5n
.meas tran ldf80 when v(ld)='0.8*vdd' fall=1 td=3.5n
.meas tran ldf20 when v(ld)='0.2*vdd' fall=1 td=3.5n
.meas tran div5_ld_edge_ps param='max(ldr80 - ldr20, ldf20 - ldf80)*1e12'
* --- reset phase: ck rises at tck0 + n T; te1 is the first ck rising edge after rstn rises
.meas tran tck0 when v(ck)='vdd/2' rise=1 td=3.3n
.meas tran trst when v(rstn)='vdd/2' rise=1 td=3n
.meas tran te1 param='tck0 + ceil((trst - tck0)/666.667p)*666.667p'
.meas tran div5_reset_ok param='(t300a > te1) && (t300a - te1 < 333.333p) && (tldr - te1 > 2000p) && (tldr - te1 < 2333.333p) ? 1 : 0'
* --- tightest full-period paths in the block: ck rising to D of A and of L, both directions
.meas tran tdaf when v(xd.da)='vdd/2' fall=1 td=3.5n
.meas tran tdar when v(xd.da)='vdd/2' rise=1 td=3.5n
.meas tran tdlr when v(xd.dl)='vdd/2' rise=1 td=3.5n
.meas tran tdlf when v(xd.dl)='vdd/2' fall=1 td=3.5n
.meas tran cqaf param='(tdaf - tck0) - floor((tdaf - tck0)/666.667p)*666.667p'
.meas tran cqar param='(tdar - tck0) - floor((tdar - tck0)/666.667p)*666.667p'
.meas tran cqlr param='(tdlr - tck0) - floor((tdlr - tck0)/666.667p)*666.667p'
.meas tran cqlf param='(tdlf - tck0) - floor((tdlf - tck0)/666.667p)*666.667p'
.meas tran div5_cq_ps param='max(max(cqaf, cqar), max(cqlr, cqlf))*1e12'
* --- set-up of the flop from the copies
.meas tran te when v(ckc)='vdd/2' rise=1 td=3.8n
.meas tran tdr0 when v(dr0)='vdd/2' rise=1 td=3n
.meas tran tqr0 when v(qr0)='vdd/2' rise=1 td=3.8n
.meas tran tdr1 when v(dr1)='vdd/2' rise=1 td=3n
.meas tran tqr1 when v(qr1)='vdd/2' rise=1 td=3.8n
.meas tran tdr2 when v(dr2)='vdd/2' rise=1 td=3n
.meas tran tqr2 when v(qr2)='vdd/2' rise=1 td=3.8n
.meas tran tdr3 when v(dr3)='vdd/2' rise=1 td=3n
.meas tran tqr3 when v(qr3)='vdd/2' rise=1 td=3.8n
.meas tran tdr4 when v(dr4)='vdd/2' rise=1 td=3n
.meas tran tqr4 when v(qr4)='vdd/2' rise=1 td=3.8n
.meas tran tdr5 when v(dr5)='vdd/2' rise=1 td=3n
.meas tran tqr5 when v(qr5)='vdd/2' rise=1 td=3.8n
.meas tran tdr6 when v(dr6)='vdd/2' rise=1 td=3n
.meas tran tqr6 when v(qr6)='vdd/2' rise=1 td=3.8n
.meas tran tdr7 when v(dr7)='vdd/2' rise=1 td=3n
.meas tran tqr7 when v(qr7)='vdd/2' rise=1 td=3.8n
.meas tran tdr8 when v(dr8)='vdd/2' rise=1 td=3n
.meas tran tqr8 when v(qr8)='vdd/2' rise=1 td=3.8n
.meas tran tdr9 when v(dr9)='vdd/2' rise=1 td=3n
.meas tran tqr9 when v(qr9)='vdd/2' rise=1 td=3.8n
.meas tran tdr10 when v(dr10)='vdd/2' rise=1 td=3n
.meas tran tqr10 when v(qr10)='vdd/2' rise=1 td=3.8n
.meas tran tdr11 when v(dr11)='vdd/2' rise=1 td=3n
.meas tran tqr11 when v(qr11)='vdd/2' rise=1 td=3.8n
.meas tran tdr12 when v(dr12)='vdd/2' rise=1 td=3n
.meas tran tqr12 when v(qr12)='vdd/2' rise=1 td=3.8n
.meas tran tdr13 when v(dr13)='vdd/2' rise=1 td=3n
.meas tran tqr13 when v(qr13)='vdd/2' rise=1 td=3.8n
.meas tran tdr14 when v(dr14)='vdd/2' rise=1 td=3n
.meas tran tqr14 when v(qr14)='vdd/2' rise=1 td=3.8n
.meas tran tdr15 when v(dr15)='vdd/2' rise=1 td=3n
.meas tran tqr15 when v(qr15)='vdd/2' rise=1 td=3.8n
.meas tran div5_setup_clr_rise_ps param='((tqr15 - te <= 1.1*(tqr0 - te) ? te - tdr15 : (tqr14 - te <= 1.1*(tqr0 - te) ? te - tdr14 : (tqr13 - te <= 1.1*(tqr0 - te) ? te - tdr13 : (tqr12 - te <= 1.1*(tqr0 - te) ? te - tdr12 : (tqr11 - te <= 1.1*(tqr0 - te) ? te - tdr11 : (tqr10 - te <= 1.1*(tqr0 - te) ? te - tdr10 : (tqr9 - te <= 1.1*(tqr0 - te) ? te - tdr9 : (tqr8 - te <= 1.1*(tqr0 - te) ? te - tdr8 : (tqr7 - te <= 1.1*(tqr0 - te) ? te - tdr7 : (tqr6 - te <= 1.1*(tqr0 - te) ? te - tdr6 : (tqr5 - te <= 1.1*(tqr0 - te) ? te - tdr5 : (tqr4 - te <= 1.1*(tqr0 - te) ? te - tdr4 : (tqr3 - te <= 1.1*(tqr0 - te) ? te - tdr3 : (tqr2 - te <= 1.1*(tqr0 - te) ? te - tdr2 : (tqr1 - te <= 1.1*(tqr0 - te) ? te - tdr1 : te - tdr0))))))))))))))))*1e12'
.meas tran tdf0 when v(df0)='vdd/2' fall=1 td=3n
.meas tran tqf0 when v(qf0)='vdd/2' fall=1 td=3.8n
.meas tran tdf1 when v(df1)='vdd/2' fall=1 td=3n
.meas tran tqf1 when v(qf1)='vdd/2' fall=1 td=3.8n
.meas tran tdf2 when v(df2)='vdd/2' fall=1 td=3n
.meas tran tqf2 when v(qf2)='vdd/2' fall=1 td=3.8n
.meas tran tdf3 when v(df3)='vdd/2' fall=1 td=3n
.meas tran tqf3 when v(qf3)='vdd/2' fall=1 td=3.8n
.meas tran tdf4 when v(df4)='vdd/2' fall=1 td=3n
.meas tran tqf4 when v(qf4)='vdd/2' fall=1 td=3.8n
.meas tran tdf5 when v(df5)='vdd/2' fall=1 td=3n
.meas tran tqf5 when v(qf5)='vdd/2' fall=1 td=3.8n
.meas tran tdf6 when v(df6)='vdd/2' fall=1 td=3n
.meas tran tqf6 when v(qf6)='vdd/2' fall=1 td=3.8n
.meas tran tdf7 when v(df7)='vdd/2' fall=1 td=3n
.meas tran tqf7 when v(qf7)='vdd/2' fall=1 td=3.8n
.meas tran tdf8 when v(df8)='vdd/2' fall=1 td=3n
.meas tran tqf8 when v(qf8)='vdd/2' fall=1 td=3.8n
.meas tran tdf9 when v(df9)='vdd/2' fall=1 td=3n
.meas tran tqf9 when v(qf9)='vdd/2' fall=1 td=3.8n
.meas tran tdf10 when v(df10)='vdd/2' fall=1 td=3n
.meas tran tqf10 when v(qf10)='vdd/2' fall=1 td=3.8n
.meas tran tdf11 when v(df11)='vdd/2' fall=1 td=3n
.meas tran tqf11 when v(qf11)='vdd/2' fall=1 td=3.8n
.meas tran tdf12 when v(df12)='vdd/2' fall=1 td=3n
.meas tran tqf12 when v(qf12)='vdd/2' fall=1 td=3.8n
.meas tran tdf13 when v(df13)='vdd/2' fall=1 td=3n
.meas tran tqf13 when v(qf13)='vdd/2' fall=1 td=3.8n
.meas tran tdf14 when v(df14)='vdd/2' fall=1 td=3n
.meas tran tqf14 when v(qf14)='vdd/2' fall=1 td=3.8n
.meas tran tdf15 when v(df15)='vdd/2' fall=1 td=3n
.meas tran tqf15 when v(qf15)='vdd/2' fall=1 td=3.8n
.meas tran div5_setup_clr_fall_ps param='((tqf15 - te <= 1.1*(tqf0 - te) ? te - tdf15 : (tqf14 - te <= 1.1*(tqf0 - te) ? te - tdf14 : (tqf13 - te <= 1.1*(tqf0 - te) ? te - tdf13 : (tqf12 - te <= 1.1*(tqf0 - te) ? te - tdf12 : (tqf11 - te <= 1.1*(tqf0 - te) ? te - tdf11 : (tqf10 - te <= 1.1*(tqf0 - te) ? te - tdf10 : (tqf9 - te <= 1.1*(tqf0 - te) ? te - tdf9 : (tqf8 - te <= 1.1*(tqf0 - te) ? te - tdf8 : (tqf7 - te <= 1.1*(tqf0 - te) ? te - tdf7 : (tqf6 - te <= 1.1*(tqf0 - te) ? te - tdf6 : (tqf5 - te <= 1.1*(tqf0 - te) ? te - tdf5 : (tqf4 - te <= 1.1*(tqf0 - te) ? te - tdf4 : (tqf3 - te <= 1.1*(tqf0 - te) ? te - tdf3 : (tqf2 - te <= 1.1*(tqf0 - te) ? te - tdf2 : (tqf1 - te <= 1.1*(tqf0 - te) ? te - tdf1 : te - tdf0))))))))))))))))*1e12'
.meas tran tdsr0 when v(dsr0)='vdd/2' rise=1 td=3n
.meas tran tqsr0 when v(qsr0)='vdd/2' rise=1 td=3.8n
.meas tran tdsr1 when v(dsr1)='vdd/2' rise=1 td=3n
.meas tran tqsr1 when v(qsr1)='vdd/2' rise=1 td=3.8n
.meas tran tdsr2 when v(dsr2)='vdd/2' rise=1 td=3n
.meas tran tqsr2 when v(qsr2)='vdd/2' rise=1 td=3.8n
.meas tran tdsr3 when v(dsr3)='vdd/2' rise=1 td=3n
.meas tran tqsr3 when v(qsr3)='vdd/2' rise=1 td=3.8n
.meas tran tdsr4 when v(dsr4)='vdd/2' rise=1 td=3n
.meas tran tqsr4 when v(qsr4)='vdd/2' rise=1 td=3.8n
.meas tran tdsr5 when v(dsr5)='vdd/2' rise=1 td=3n
.meas tran tqsr5 when v(qsr5)='vdd/2' rise=1 td=3.8n
.meas tran tdsr6 when v(dsr6)='vdd/2' rise=1 td=3n
.meas tran tqsr6 when v(qsr6)='vdd/2' rise=1 td=3.8n
.meas tran tdsr7 when v(dsr7)='vdd/2' rise=1 td=3n
.meas tran tqsr7 when v(qsr7)='vdd/2' rise=1 td=3.8n
.meas tran tdsr8 when v(dsr8)='vdd/2' rise=1 td=3n
.meas tran tqsr8 when v(qsr8)='vdd/2' rise=1 td=3.8n
.meas tran tdsr9 when v(dsr9)='vdd/2' rise=1 td=3n
.meas tran tqsr9 when v(qsr9)='vdd/2' rise=1 td=3.8n
.meas tran tdsr10 when v(dsr10)='vdd/2' rise=1 td=3n
.meas tran tqsr10 when v(qsr10)='vdd/2' rise=1 td=3.8n
.meas tran tdsr11 when v(dsr11)='vdd/2' rise=1 td=3n
.meas tran tqsr11 when v(qsr11)='vdd/2' rise=1 td=3.8n
.meas tran tdsr12 when v(dsr12)='vdd/2' rise=1 td=3n
.meas tran tqsr12 when v(qsr12)='vdd/2' rise=1 td=3.8n
.meas tran tdsr13 when v(dsr13)='vdd/2' rise=1 td=3n
.meas tran tqsr13 when v(qsr13)='vdd/2' rise=1 td=3.8n
.meas tran tdsr14 when v(dsr14)='vdd/2' rise=1 td=3n
.meas tran tqsr14 when v(qsr14)='vdd/2' rise=1 td=3.8n
.meas tran tdsr15 when v(dsr15)='vdd/2' rise=1 td=3n
.meas tran tqsr15 when v(qsr15)='vdd/2' rise=1 td=3.8n
.meas tran div5_setup_set_rise_ps param='((tqsr15 - te <= 1.1*(tqsr0 - te) ? te - tdsr15 : (tqsr14 - te <= 1.1*(tqsr0 - te) ? te - tdsr14 : (tqsr13 - te <= 1.1*(tqsr0 - te) ? te - tdsr13 : (tqsr12 - te <= 1.1*(tqsr0 - te) ? te - tdsr12 : (tqsr11 - te <= 1.1*(tqsr0 - te) ? te - tdsr11 : (tqsr10 - te <= 1.1*(tqsr0 - te) ? te - tdsr10 : (tqsr9 - te <= 1.1*(tqsr0 - te) ? te - tdsr9 : (tqsr8 - te <= 1.1*(tqsr0 - te) ? te - tdsr8 : (tqsr7 - te <= 1.1*(tqsr0 - te) ? te - tdsr7 : (tqsr6 - te <= 1.1*(tqsr0 - te) ? te - tdsr6 : (tqsr5 - te <= 1.1*(tqsr0 - te) ? te - tdsr5 : (tqsr4 - te <= 1.1*(tqsr0 - te) ? te - tdsr4 : (tqsr3 - te <= 1.1*(tqsr0 - te) ? te - tdsr3 : (tqsr2 - te <= 1.1*(tqsr0 - te) ? te - tdsr2 : (tqsr1 - te <= 1.1*(tqsr0 - te) ? te - tdsr1 : te - tdsr0))))))))))))))))*1e12'
.meas tran tdsf0 when v(dsf0)='vdd/2' fall=1 td=3n
.meas tran tqsf0 when v(qsf0)='vdd/2' fall=1 td=3.8n
.meas tran tdsf1 when v(dsf1)='vdd/2' fall=1 td=3n
.meas tran tqsf1 when v(qsf1)='vdd/2' fall=1 td=3.8n
.meas tran tdsf2 when v(dsf2)='vdd/2' fall=1 td=3n
.meas tran tqsf2 when v(qsf2)='vdd/2' fall=1 td=3.8n
.meas tran tdsf3 when v(dsf3)='vdd/2' fall=1 td=3n
.meas tran tqsf3 when v(qsf3)='vdd/2' fall=1 td=3.8n
.meas tran tdsf4 when v(dsf4)='vdd/2' fall=1 td=3n
.meas tran tqsf4 when v(qsf4)='vdd/2' fall=1 td=3.8n
.meas tran tdsf5 when v(dsf5)='vdd/2' fall=1 td=3n
.meas tran tqsf5 when v(qsf5)='vdd/2' fall=1 td=3.8n
.meas tran tdsf6 when v(dsf6)='vdd/2' fall=1 td=3n
.meas tran tqsf6 when v(qsf6)='vdd/2' fall=1 td=3.8n
.meas tran tdsf7 when v(dsf7)='vdd/2' fall=1 td=3n
.meas tran tqsf7 when v(qsf7)='vdd/2' fall=1 td=3.8n
.meas tran tdsf8 when v(dsf8)='vdd/2' fall=1 td=3n
.meas tran tqsf8 when v(qsf8)='vdd/2' fall=1 td=3.8n
.meas tran tdsf9 when v(dsf9)='vdd/2' fall=1 td=3n
.meas tran tqsf9 when v(qsf9)='vdd/2' fall=1 td=3.8n
.meas tran tdsf10 when v(dsf10)='vdd/2' fall=1 td=3n
.meas tran tqsf10 when v(qsf10)='vdd/2' fall=1 td=3.8n
.meas tran tdsf11 when v(dsf11)='vdd/2' fall=1 td=3n
.meas tran tqsf11 when v(qsf11)='vdd/2' fall=1 td=3.8n
.meas tran tdsf12 when v(dsf12)='vdd/2' fall=1 td=3n
.meas tran tqsf12 when v(qsf12)='vdd/2' fall=1 td=3.8n
.meas tran tdsf13 when v(dsf13)='vdd/2' fall=1 td=3n
.meas tran tqsf13 when v(qsf13)='vdd/2' fall=1 td=3.8n
.meas tran tdsf14 when v(dsf14)='vdd/2' fall=1 td=3n
.meas tran tqsf14 when v(qsf14)='vdd/2' fall=1 td=3.8n
.meas tran tdsf15 when v(dsf15)='vdd/2' fall=1 td=3n
.meas tran tqsf15 when v(qsf15)='vdd/2' fall=1 td=3.8n
.meas tran div5_setup_set_fall_ps param='((tqsf15 - te <= 1.1*(tqsf0 - te) ? te - tdsf15 : (tqsf14 - te <= 1.1*(tqsf0 - te) ? te - tdsf14 : (tqsf13 - te <= 1.1*(tqsf0 - te) ? te - tdsf13 : (tqsf12 - te <= 1.1*(tqsf0 - te) ? te - tdsf12 : (tqsf11 - te <= 1.1*(tqsf0 - te) ? te - tdsf11 : (tqsf10 - te <= 1.1*(tqsf0 - te) ? te - tdsf10 : (tqsf9 - te <= 1.1*(tqsf0 - te) ? te - tdsf9 : (tqsf8 - te <= 1.1*(tqsf0 - te) ? te - tdsf8 : (tqsf7 - te <= 1.1*(tqsf0 - te) ? te - tdsf7 : (tqsf6 - te <= 1.1*(tqsf0 - te) ? te - tdsf6 : (tqsf5 - te <= 1.1*(tqsf0 - te) ? te - tdsf5 : (tqsf4 - te <= 1.1*(tqsf0 - te) ? te - tdsf4 : (tqsf3 - te <= 1.1*(tqsf0 - te) ? te - tdsf3 : (tqsf2 - te <= 1.1*(tqsf0 - te) ? te - tdsf2 : (tqsf1 - te <= 1.1*(tqsf0 - te) ? te - tdsf1 : te - tdsf0))))))))))))))))*1e12'
.meas tran div5_setup_ps param='max(max(div5_setup_clr_rise_ps, div5_setup_clr_fall_ps), max(div5_setup_set_rise_ps, div5_setup_set_fall_ps))'
.meas tran div5_margin_ps param='666.667 - div5_cq_ps - div5_setup_ps'
.end
