sst-tx word test: the serialising path from din to dm

* supplies
vddd vddd 0 {vdd}
vddc vdd 0 {vdd}

* half-rate clock, as the lane deck
vckp ckp_src 0 pulse(0.7 1.1 100p 100p 100p 233.33p 666.67p)
rckp ckp_src ckin_p 50
vckn ckn_src 0 pulse(1.1 0.7 100p 100p 100p 233.33p 666.67p)
rckn ckn_src ckin_n 50

* data path as tx_lane wires it
xclk ckin_p ckin_n trim_p trim_n ck ckb vdd 0 clkbuf
xdcc ck ckb 0 trim_p trim_n rail vdd 0 dcc   ; dcc_en low: the trim at its midpoint, as with the mode off
xdiv ck ckb rstn ck300 ld vdd 0 div5
xgbx ck300 rstn din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14
+ din15 din16 din17 din18 din19 dqe0 dqe1 dqe2 dqe3 dqe4 dqo0 dqo1 dqo2 dqo3 dqo4 wclk vddd 0
+ tx_gearbox
xsere dqe0 dqe1 dqe2 dqe3 dqe4 ld ck ckb e vdd 0 ser5
xsero dqo0 dqo1 dqo2 dqo3 dqo4 ld ck ckb o vdd 0 ser5
xrtm e o ck ckb em om ep op vdd 0 rtm
xmuxm em om ck ckb dm dmb vdd 0 mux2
xmuxp op ep ck ckb dp dpb vdd 0 mux2
cwclk wclk 0 5f      ; the receiving logic's input, as in the lane deck

* wires, as tx_lane
cw_ck ck 0 25f       ; wire: clock spine
cw_ckb ckb 0 25f     ; wire: clock spine
cw_ck300 ck300 0 20f ; wire: divider to the gearbox's clock root
cw_ld ld 0 8f        ; wire: divider to both serialisers
cw_trim_p trim_p 0 10f ; wire: dcc to clkbuf's trim converters
cw_trim_n trim_n 0 10f ; wire: as cw_trim_p
cw_rail rail 0 20f   ; wire: dcc to tx_logic's synchroniser
cw_e e 0 4f          ; wire: ser5 E to rtm
cw_o o 0 4f          ; wire: ser5 O to rtm
cw_dqe0 dqe0 0 6f    ; wire: gearbox to ser5
cw_dqe1 dqe1 0 6f    ; wire: gearbox to ser5
cw_dqe2 dqe2 0 6f    ; wire: gearbox to ser5
cw_dqe3 dqe3 0 6f    ; wire: gearbox to ser5
cw_dqe4 dqe4 0 6f    ; wire: gearbox to ser5
cw_dqo0 dqo0 0 6f    ; wire: gearbox to ser5
cw_dqo1 dqo1 0 6f    ; wire: gearbox to ser5
cw_dqo2 dqo2 0 6f    ; wire: gearbox to ser5
cw_dqo3 dqo3 0 6f    ; wire: gearbox to ser5
cw_dqo4 dqo4 0 6f    ; wire: gearbox to ser5

* pre-driver loads, Ku = Kd = 11, N = 2
* one predrv with a multiplier stands for each group of equal slices, its outputs loaded by
* the gates of its legs
ren en vddd 1k
rdis dis 0 1k
rsl0 sl0 0 1k
rsl1 sl1 vddd 1k
xpm dm dmb dp dpb en en sl0 pgpm ngpm vdd 0 predrv m=9
xpp dm dmb dp dpb en en sl1 pgpp ngpp vdd 0 predrv m=2
xpd dm dmb dp dpb dis dis sl0 pgpd ngpd vdd 0 predrv m=5
xnm dmb dm dpb dp en en sl0 pgnm ngnm vdd 0 predrv m=9
xnp dmb dm dpb dp en en sl1 pgnp ngnp vdd 0 predrv m=2
xnd dmb dm dpb dp dis dis sl0 pgnd ngnd vdd 0 predrv m=5
cpgpm pgpm 0 360f    ; 9 legs' PMOS gates (40 fF each)
cngpm ngpm 0 135f    ; 9 legs' NMOS gates (15 fF each)
cpgpp pgpp 0 80f     ; 2 legs' PMOS gates
cngpp ngpp 0 30f     ; 2 legs' NMOS gates
cpgpd pgpd 0 200f    ; 5 disabled legs' PMOS gates
cngpd ngpd 0 75f     ; 5 disabled legs' NMOS gates
cpgnm pgnm 0 360f    ; as the P side
cngnm ngnm 0 135f
cpgnp pgnp 0 80f
cngnp ngnp 0 30f
cpgnd pgnd 0 200f
cngnd ngnd 0 75f
cwdm dm 0 52f        ; wire: tx_driver's distribution estimate
cwdmb dmb 0 52f      ; wire: tx_driver's distribution estimate
cwdp dp 0 52f        ; wire: tx_driver's distribution estimate
cwdpb dpb 0 52f      ; wire: tx_driver's distribution estimate

.save v(dm) v(dmb) v(dp) v(dpb) v(wclk)
.options klu
* benches/lane.py writes .tran, with the run's length, into the stimulus file
.end
