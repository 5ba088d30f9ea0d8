sst-tx lane: PRBS7 at 3 Gb/s through the transistor data path, pads and the 6 dB channel
.include spice/tx_driver.sp
.include spice/tx_lane.sp
.include benches/channel.sp

* supplies, one a part
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
vddtx vddtx 0 {vdd}
vddk vddk 0 {vdd}

* half-rate clock
vckp ckp_src 0 pulse(0.7 1.1 100p 100p 100p 233.33p 666.67p)
rckp ckp_src ckin_p 50
vckn ckn_src 0 pulse(1.1 0.7 100p 100p 100p 233.33p 666.67p)
rckn ckn_src ckin_n 50

xlane din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ din16 din17 din18 din19 ckin_p ckin_n rstn dcc_en
+ en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11
+ en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11
+ en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wclk dcc_rail padp padn vddd vddc vddp vddtx vddk 0 tx_lane

cwclk wclk 0 5f      ; the receiving logic's input, a kit buffer
crail dcc_rail 0 5f  ; tx_logic's synchroniser input

* pads, channel and receiver
xpadnp padp 0 pad_esd
xpadnn padn 0 pad_esd
xch padp padn farp farn 0 chan6db
xpadfp farp 0 pad_esd
xpadfn farn 0 pad_esd
rrx farp farn 100

.options klu
.save v(farp) v(farn) v(padp) v(padn) v(wclk) v(din0) v(rstn)
.save i(vddd) i(vddc) i(vddp) i(vddtx) i(vddk) v(xlane.trim_p) v(xlane.trim_n)
* benches/lane.py writes .tran, with the run's length, dcc_en's level and dcc's start into the
* stimulus file
.end
