clkbuf bench: 1.5 GHz differential clock to ck/ckb into the whole clock load
.include spice/clkbuf.sp
.include spice/dcc.sp
.include spice/div5.sp
.include spice/ser5.sp
.include spice/rtm.sp
.include spice/mux2.sp

* supply ramp
* the supply rises over the first 1 ns so that the operating point is the unique all-off one: at
* full supply the loads' latches and the pairs are bistable and the solver fails at fast
VDD vdd 0 PWL(0 0 1n {vdd})
* dcc on its own supply, as in tx_lane, there from the start: its midpoint and the held trim
* lines take 25 ns to charge from a rising supply, longer than this run
VDK vddk 0 {vdd}
VSS vss 0 0

* 50 % input
VCP sp 0 PULSE(0.7 1.1 100p 100p 100p 233.333p 666.667p)   ; ckin_p: 50 % duty at the 0.9 V crossings
VCN sn 0 PULSE(1.1 0.7 100p 100p 100p 233.333p 666.667p)   ; ckin_n: complement
RSP sp inp 50   ; source impedance
RSN sn inn 50   ; source impedance
X1 inp inn trim_p trim_n ck ckb vdd vss clkbuf
XD1 ck ckb vss trim_p trim_n rail vddk vss dcc   ; dcc_en low: the trim at its midpoint, as with the mode off

* whole clock load
XL1DIV ck ckb vdd ck300_1 ld_1 vdd vss div5           ; divider, running (rstn high)
XL1SE vss vdd vss vdd vss vss ck ckb qe_1 vdd vss ser5  ; serialiser E, data static, ld low: shifting
XL1SO vdd vss vdd vss vdd vss ck ckb qo_1 vdd vss ser5  ; serialiser O, data static, ld low: shifting
XL1RT qe_1 qo_1 ck ckb em_1 om_1 ep_1 op_1 vdd vss rtm  ; retiming, fed by the serialisers
XL1MM em_1 om_1 ck ckb ym_1 ymb_1 vdd vss mux2          ; main mux
XL1MP op_1 ep_1 ck ckb yp_1 ypb_1 vdd vss mux2          ; post mux
CWS1 ck vss 40f    ; wire: 200 um of Metal2/3 clock spine at 0.2 fF/um
CWS1B ckb vss 40f  ; wire: as CWS1
CLM1 ym_1 vss 150f   ; 32 pre-driver inputs and wire, off the clock path
CLM1B ymb_1 vss 150f ; as CLM1
CLP1 yp_1 vss 150f   ; as CLM1
CLP1B ypb_1 vss 150f ; as CLM1
C31 ck300_1 vss 150f ; ck300 load, off the clock path

* 55 % input
VDP dp 0 PULSE(0.7 1.1 100p 100p 100p 266.667p 666.667p)   ; ckin_p: high 366.7 ps of 666.7 ps (55 %)
VDN dn 0 PULSE(1.1 0.7 100p 100p 100p 266.667p 666.667p)   ; ckin_n: low 366.7 ps (its complement)
RDP dp inp2 50   ; source impedance
RDN dn inn2 50   ; source impedance
X2 inp2 inn2 trim_p2 trim_n2 ck2 ckb2 vdd vss clkbuf
XD2 ck2 ckb2 vss trim_p2 trim_n2 rail2 vddk vss dcc   ; dcc_en low: the trim at its midpoint, as with the mode off

* whole clock load, as above
XL2DIV ck2 ckb2 vdd ck300_2 ld_2 vdd vss div5
XL2SE vss vdd vss vdd vss vss ck2 ckb2 qe_2 vdd vss ser5
XL2SO vdd vss vdd vss vdd vss ck2 ckb2 qo_2 vdd vss ser5
XL2RT qe_2 qo_2 ck2 ckb2 em_2 om_2 ep_2 op_2 vdd vss rtm
XL2MM em_2 om_2 ck2 ckb2 ym_2 ymb_2 vdd vss mux2
XL2MP op_2 ep_2 ck2 ckb2 yp_2 ypb_2 vdd vss mux2
CWS2 ck2 vss 40f    ; wire: as CWS1
CWS2B ckb2 vss 40f  ; wire: as CWS1
CLM2 ym_2 vss 150f
CLM2B ymb_2 vss 150f
CLP2 yp_2 vss 150f
CLP2B ypb_2 vss 150f
C32 ck300_2 vss 150f

.options klu
.tran 10p 8.5n

* edges after 6 ns
.meas tran inr when v(inp)=0.9 rise=1 td=6n
.meas tran ckr1 when v(ck)='vdd/2' rise=1 td=6n
.meas tran ckr2 when v(ck)='vdd/2' rise=2 td=6n
.meas tran ckf1 when v(ck)='vdd/2' fall=1 td=6n
.meas tran ckf2 when v(ck)='vdd/2' fall=2 td=6n
.meas tran cbr1 when v(ckb)='vdd/2' rise=1 td=6n
.meas tran cbr2 when v(ckb)='vdd/2' rise=2 td=6n
.meas tran cbr3 when v(ckb)='vdd/2' rise=3 td=6n
.meas tran cbf1 when v(ckb)='vdd/2' fall=1 td=6n
.meas tran cbf2 when v(ckb)='vdd/2' fall=2 td=6n
* the first ck fall after ckr1, the first ckb fall after ckr1 and the ckb rise after that fall
.meas tran ckf param='ckf1 > ckr1 ? ckf1 : ckf2'
.meas tran cbf param='cbf1 > ckr1 - 100p ? cbf1 : cbf2'
.meas tran cbr param='cbr1 > cbf ? cbr1 : (cbr2 > cbf ? cbr2 : cbr3)'
* the delay pairs ck's rise with the input rise before it, a period back if need be
.meas tran clkbuf_delay_ps param='(ckr1 > inr ? ckr1 - inr : ckr1 - inr + ckr2 - ckr1)*1e12'
.meas tran clkbuf_skew_ps param='max(abs(ckr1 - cbf), abs(ckf - cbr))*1e12'
.meas tran duty_ck param='(ckf - ckr1)/(ckr2 - ckr1)'
.meas tran duty_ckb param='(cbr - cbf)/(ckr2 - ckr1)'
.meas tran clkbuf_duty_err_pct param='max(abs(1 - (ckf - ckr1)/(ckr2 - ckr1)*2), abs(1 - (cbr - cbf)/(ckr2 - ckr1)*2))*50'
.meas tran clkbuf_period_ps param='(ckr2 - ckr1)*1e12'

* 20-80 % edges
* each edge pairs its 20 % crossing with the next 80 % crossing (an edge under way at 6 ns is skipped)
.meas tran ck_r20 when v(ck)='0.2*vdd' rise=1 td=6n
.meas tran ck_r80a when v(ck)='0.8*vdd' rise=1 td=6n
.meas tran ck_r80b when v(ck)='0.8*vdd' rise=2 td=6n
.meas tran ck_f80 when v(ck)='0.8*vdd' fall=1 td=6n
.meas tran ck_f20a when v(ck)='0.2*vdd' fall=1 td=6n
.meas tran ck_f20b when v(ck)='0.2*vdd' fall=2 td=6n
.meas tran er_ck param='ck_r80a > ck_r20 ? ck_r80a - ck_r20 : ck_r80b - ck_r20'
.meas tran ef_ck param='ck_f20a > ck_f80 ? ck_f20a - ck_f80 : ck_f20b - ck_f80'
.meas tran ckb_r20 when v(ckb)='0.2*vdd' rise=1 td=6n
.meas tran ckb_r80a when v(ckb)='0.8*vdd' rise=1 td=6n
.meas tran ckb_r80b when v(ckb)='0.8*vdd' rise=2 td=6n
.meas tran ckb_f80 when v(ckb)='0.8*vdd' fall=1 td=6n
.meas tran ckb_f20a when v(ckb)='0.2*vdd' fall=1 td=6n
.meas tran ckb_f20b when v(ckb)='0.2*vdd' fall=2 td=6n
.meas tran er_ckb param='ckb_r80a > ckb_r20 ? ckb_r80a - ckb_r20 : ckb_r80b - ckb_r20'
.meas tran ef_ckb param='ckb_f20a > ckb_f80 ? ckb_f20a - ckb_f80 : ckb_f20b - ckb_f80'
.meas tran clkbuf_edge_ps param='max(max(abs(er_ck), abs(ef_ck)), max(abs(er_ckb), abs(ef_ckb)))*1e12'

* duty from the 55 % input
.meas tran dr1 when v(ck2)='vdd/2' rise=1 td=6n
.meas tran dr2 when v(ck2)='vdd/2' rise=2 td=6n
.meas tran df1 when v(ck2)='vdd/2' fall=1 td=6n
.meas tran df2 when v(ck2)='vdd/2' fall=2 td=6n
.meas tran df param='df1 > dr1 ? df1 : df2'
.meas tran clkbuf_duty_4555_pct param='(df - dr1)/(dr2 - dr1)*100'
.meas tran clkbuf_duty_err_4555_pct param='abs(50 - (df - dr1)/(dr2 - dr1)*100)'
.end
