sst-tx lane: PRBS7 at 3 Gb/s through the transistor data path, pads and the 6 dB channel
* The corner's whole transistor deck (architecture, Verification map). benches/lane.py runs it:
* it puts the corner's models, the leaf cells, the gearbox's cell netlist and lane_stim.sp (din and
* rstn sources and the slice-control ties, written for this run) ahead of these lines.
* Holds the data path only (design review R9): no calibration blocks, no tx_logic but the gearbox.
.include spice/tx_driver.sp
.include spice/tx_lane.sp
.include benches/channel.sp

* Supplies: the bench's 1.2 V rails, one source each so that each part's energy is printed.
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
vddtx vddtx 0 {vdd}

* Half-rate clock: differential 1.5 GHz from the bench through 50 ohm a side, 0.7 to 1.1 V a side
* (0.4 V peak-to-peak, as a small-swing on-die clock reaches the AC-coupled clkbuf), 100 ps
* 0-100 % edges (60 ps 20-80 %), first rising edge of ckin_p at 100 ps.
vckp ckp_src 0 pulse(0.7 1.1 100p 100p 100p 233.33p 666.67p)
rckp ckp_src ckin_p 50
vckn ckn_src 0 pulse(1.1 0.7 100p 100p 100p 233.33p 666.67p)
rckn ckn_src ckin_n 50

xlane din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ din16 din17 din18 din19 ckin_p ckin_n rstn
+ en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11
+ en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11
+ en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wclk padp padn vddd vddc vddp vddtx 0 tx_lane

* wclk is loaded by the input of the logic that receives it (a kit buffer's worth, 5 fF).
cwclk wclk 0 5f

* Near-end pad and ESD, the 6 dB trace, far-end pad and ESD, the 100 ohm bench receiver.
xpadnp padp 0 pad_esd
xpadnn padn 0 pad_esd
xch padp padn farp farn 0 chan6db
xpadfp farp 0 pad_esd
xpadfn farn 0 pad_esd
rrx farp farn 100

.save v(farp) v(farn) v(padp) v(padn) v(wclk) v(din0) v(rstn)
.save i(vddd) i(vddc) i(vddp) i(vddtx)
* .tran is written by benches/lane.py into lane_stim.sp with the run's length.
.end
