.subckt cal_sources irc ical_up ical_dn vdd vss

* pmos source: 3 mA into irc, 6 mA into ical_dn
IRP1 gp vss 1m   ; bench reference into the diode
XMP1R gp gp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 m=2   ; mirror, 2 units of 0.5 mA at 0.49 V of gate drive
IRP2 cp vss 1m   ; bench reference for the cascode gate
XMP1B bp bp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 m=2   ; as XMP1R
XMP2B cp cp bp vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=2   ; as the cascodes: holds the mirror's drains at its gate voltage
XMP1A sa gp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 m=6   ; 3 mA, 6 units
XMP2A irc cp sa vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=6   ; cascode: a simple mirror moves 4 %/V here
XMP1D sd gp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 m=12   ; 6 mA, 12 units
XMP2D ical_dn cp sd vdd sg13_lv_pmos w=320u l=0.25u ng=32 m=12   ; as XMP2A

* nmos sink: 6 mA out of ical_up
IRN1 vdd gn 1m   ; bench reference into the diode
XMN1R gn gn vss vss sg13_lv_nmos w=128u l=0.5u ng=32 m=2   ; mirror, 2 units of 0.5 mA at 0.37 V of gate drive
XMN1U su gn vss vss sg13_lv_nmos w=128u l=0.5u ng=32 m=12   ; 6 mA, 12 units
XMN2U ical_up cu su vss sg13_lv_nmos w=128u l=0.25u ng=32 m=12   ; cascode, its gate regulated: a plain one moves 1.5 %/V
IRN3 vdd cu 0.5m   ; bench bias of the regulator
XMN3 cu su vss vss sg13_lv_nmos w=104u l=0.5u ng=26 m=1   ; 13/16 of a unit: holds su at gn against its own higher drain
Ccu cu vss 2p   ; regulator loop compensation
.ends cal_sources
