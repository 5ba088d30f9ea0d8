"""Writes benches/div5.sp, the plain ngspice deck of the div5 bench."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import write_deck
T = 666.667e-12
tE = 4.0e-9            # capture edge of the set-up copies (copies' clock crossing vdd/2)
steps = [220 - 12*k for k in range(16)]   # intended set-up at D, ps: 220 .. 40
L = []
A = L.append
A("""div5 bench: divide-by-5 from a real clkbuf into its whole loads; reset phase; set-up margin
.include spice/clkbuf.sp
.include spice/dcc.sp
.include spice/div5.sp
.include spice/ser5.sp
.include spice/rtm.sp
.include spice/mux2.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramp
* the supply rises over the first 1 ns so that the operating point is the unique all-off one
VDD vdd 0 PWL(0 0 1n {vdd})
* dcc on its own supply, as in tx_lane, there from the start: its midpoint and the held trim
* lines take 25 ns to charge from a rising supply
VDK vddk 0 {vdd}
VSS vss 0 0

* clock source and clkbuf
VCP sp 0 PULSE(0.7 1.1 100p 100p 100p 233.333p 666.667p)   ; ckin_p: 50 % duty at the 0.9 V crossings
VCN sn 0 PULSE(1.1 0.7 100p 100p 100p 233.333p 666.667p)   ; ckin_n: complement
RSP sp inp 50   ; source impedance
RSN sn inn 50   ; source impedance
XCB inp inn trim_p trim_n ck ckb vdd vss clkbuf
XDCC ck ckb vss trim_p trim_n rail vddk vss dcc   ; dcc_en low: the trim at its midpoint, as with the mode off

* the block
XD ck ckb rstn ck300 ld vdd vss div5

* rest of the clock load, ser5 also on ld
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

* reset synchroniser, a kit flop on ck
VRQ rq 0 PWL(0 0 3.9n 0 3.95n {vdd})   ; reset request, released at 3.9 ns
RRQ rq rqi 50                           ; source impedance
XRS rstn ck vdd rqi vdd vss sg13g2_dfrbpq_1   ; Q=rstn, CLK=ck, D high, RESET_B=request

* ck300 load, 35 gearbox flops""")
for k in range(35):
    A(f"XG{k} gq{k} ck300 vss vdd vdd vss sg13g2_dfrbpq_1")
A("""
* set-up copies, capture edge at 4.0 ns
VKC kc 0 PULSE(0 {vdd} 0.626667n 80p 80p 253.333p 666.667p)   ; 48 ps 20-80 %, rising through vdd/2 at 0.667 ns + k T
VKB kb 0 PULSE({vdd} 0 0.626667n 80p 80p 253.333p 666.667p)   ; complement
RKC kc ckc 50   ; source impedance
RKB kb ckbc 50  ; source impedance
CKC ckc vss 40f   ; wire: 200 um of spine, as the lane's clock
CKB ckbc vss 40f  ; wire: 200 um of spine
* copy k's source ramp starts (305 - 12 k) ps before the capture edge, and its D crosses vdd/2
* about (250 - 12 k) ps before it at tt; each copy's own crossing is measured""")
for typ, tag, rport in (("div5_dff", "", "vdd"), ("div5_dffs", "s", "vss")):
    for pol in ("r", "f"):
        g = tag + pol
        for k, st in enumerate(steps):
            t0 = tE - st*1e-12 - 85e-12
            t1 = t0 + 60e-12
            if pol == "r":   # D rises: inverter input falls
                pwl = f"PWL(0 {{vdd}} {t0*1e9:.4f}n {{vdd}} {t1*1e9:.4f}n 0)"
            else:
                pwl = f"PWL(0 0 {t0*1e9:.4f}n 0 {t1*1e9:.4f}n {{vdd}})"
            A(f"VS{g}{k} s{g}{k} 0 {pwl}")
            A(f"RS{g}{k} s{g}{k} i{g}{k} 50")
            A(f"XIN{g}{k} d{g}{k} i{g}{k} vss vss sg13_lv_nmos w=0.8u l=0.13u   ; as the NOR2's NMOS")
            A(f"XIP{g}{k} d{g}{k} i{g}{k} vdd vdd sg13_lv_pmos w=1.4u l=0.13u   ; as the NOR2's two 2.8u PMOS in series")
            A(f"XF{g}{k} d{g}{k} ckc ckbc {rport} q{g}{k} vdd vss {typ}")
A("""
.options klu
.tran 10p 9.6n

* divider figures
.meas tran t300a when v(ck300)='vdd/2' rise=1 td=3.5n
.meas tran t300b when v(ck300)='vdd/2' rise=2 td=3.5n
.meas tran tldr when v(ld)='vdd/2' rise=1 td=3.5n
.meas tran tldf when v(ld)='vdd/2' fall=1 td=3.5n
.meas tran div5_period_ns param='(t300b - t300a)*1e9'
.meas tran div5_ld_width_ps param='(tldf - tldr)*1e12'
.meas tran div5_ld_delay_ns param='(tldr - t300a)*1e9'
* output edges, 20-80 %; both nets are still low at 3.5 ns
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
* reset phase
* ck rises at tck0 + n T; te1 is the first ck rising edge after rstn rises
.meas tran tck0 when v(ck)='vdd/2' rise=1 td=3.3n
.meas tran trst when v(rstn)='vdd/2' rise=1 td=3n
.meas tran te1 param='tck0 + ceil((trst - tck0)/666.667p)*666.667p'
.meas tran div5_reset_ok param='(t300a > te1) && (t300a - te1 < 333.333p) && (tldr - te1 > 2000p) && (tldr - te1 < 2333.333p) ? 1 : 0'
* tightest paths, ck to D of A and L
.meas tran tdaf when v(xd.da)='vdd/2' fall=1 td=3.5n
.meas tran tdar when v(xd.da)='vdd/2' rise=1 td=3.5n
.meas tran tdlr when v(xd.dl)='vdd/2' rise=1 td=3.5n
.meas tran tdlf when v(xd.dl)='vdd/2' fall=1 td=3.5n
.meas tran cqaf param='(tdaf - tck0) - floor((tdaf - tck0)/666.667p)*666.667p'
.meas tran cqar param='(tdar - tck0) - floor((tdar - tck0)/666.667p)*666.667p'
.meas tran cqlr param='(tdlr - tck0) - floor((tdlr - tck0)/666.667p)*666.667p'
.meas tran cqlf param='(tdlf - tck0) - floor((tdlf - tck0)/666.667p)*666.667p'
.meas tran div5_cq_ps param='max(max(cqaf, cqar), max(cqlr, cqlf))*1e12'
* set-up from the copies
.meas tran te when v(ckc)='vdd/2' rise=1 td=3.8n""")
names = []
for tag in ("", "s"):
    for pol, edge in (("r", "rise"), ("f", "fall")):
        g = tag + pol
        for k in range(len(steps)):
            A(f".meas tran td{g}{k} when v(d{g}{k})='vdd/2' {edge}=1 td=3n")
            A(f".meas tran tq{g}{k} when v(q{g}{k})='vdd/2' {edge}=1 td=3.8n")
        expr = f"te - td{g}0"
        for k in range(1, len(steps)):
            expr = f"(tq{g}{k} - te <= 1.1*(tq{g}0 - te) ? te - td{g}{k} : {expr})"
        name = f"div5_setup_{'set' if tag else 'clr'}_{'rise' if pol == 'r' else 'fall'}_ps"
        names.append(name)
        A(f".meas tran {name} param='({expr})*1e12'")
A(f".meas tran div5_setup_ps param='max(max({names[0]}, {names[1]}), max({names[2]}, {names[3]}))'")
A(".meas tran div5_margin_ps param='666.667 - div5_cq_ps - div5_setup_ps'")
A(".end")
write_deck(L, "gen_div5.py", "div5.sp")
