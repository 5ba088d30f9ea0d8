.subckt tx_lane din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19 ckin_p ckin_n rstn dcc_en
+ en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11 en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11 en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wclk dcc_rail padp padn vddd vddc vddp vddtx vddk vss

xclk ckin_p ckin_n trim_p trim_n ck ckb vddc vss clkbuf
xdcc ck ckb dcc_en trim_p trim_n dcc_rail vddk vss dcc   ; on a supply of its own, so its energy is read apart
xdiv ck ckb rstn ck300 ld vddc vss div5
xgbx ck300 rstn din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19 dqe0 dqe1 dqe2 dqe3 dqe4 dqo0 dqo1 dqo2 dqo3 dqo4 wclk vddd vss tx_gearbox
xsere dqe0 dqe1 dqe2 dqe3 dqe4 ld ck ckb e vddc vss ser5
xsero dqo0 dqo1 dqo2 dqo3 dqo4 ld ck ckb o vddc vss ser5
xrtm e o ck ckb em om ep op vddc vss rtm
xmuxm em om ck ckb dm dmb vddc vss mux2           ; main: a = em, b = om
xmuxp op ep ck ckb dp dpb vddc vss mux2           ; post: a = op, b = ep, crossed
xdrv dm dmb dp dpb en_up0 en_up1 en_up2 en_up3 en_up4 en_up5 en_up6 en_up7 en_up8 en_up9 en_up10 en_up11 en_up12 en_up13 en_up14 en_up15
+ en_dn0 en_dn1 en_dn2 en_dn3 en_dn4 en_dn5 en_dn6 en_dn7 en_dn8 en_dn9 en_dn10 en_dn11 en_dn12 en_dn13 en_dn14 en_dn15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ padp padn vddp vddtx vss tx_driver

* wires between the blocks, estimated
cw_ck ck vss 25f      ; wire: 120 um of Metal3 clock spine from clkbuf to the serialiser row
cw_ckb ckb vss 25f    ; wire: the matched spine of ckb
cw_ck300 ck300 vss 20f ; wire: 100 um from the divider to the gearbox's clock root
cw_ld ld vss 8f       ; wire: 40 um from the divider to both serialisers
cw_trim_p trim_p vss 10f ; wire: 50 um of Metal2 from dcc to clkbuf's trim converters
cw_trim_n trim_n vss 10f ; wire: as cw_trim_p
cw_dcc_en dcc_en vss 20f ; wire: 100 um of Metal2 from tx_logic to dcc, as ck300's
cw_dcc_rail dcc_rail vss 20f ; wire: 100 um of Metal2 from dcc to tx_logic's synchroniser
cw_e e vss 4f         ; wire: 20 um from ser5 E to rtm
cw_o o vss 4f         ; wire: 20 um from ser5 O to rtm
cw_dqe0 dqe0 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 E
cw_dqo0 dqo0 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 O
cw_dqe1 dqe1 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 E
cw_dqo1 dqo1 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 O
cw_dqe2 dqe2 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 E
cw_dqo2 dqo2 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 O
cw_dqe3 dqe3 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 E
cw_dqo3 dqo3 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 O
cw_dqe4 dqe4 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 E
cw_dqo4 dqo4 vss 6f   ; wire: 30 um from the gearbox's output flop to ser5 O
.ends tx_lane
