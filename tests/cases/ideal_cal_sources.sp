* ideal_cal_sources: a TEST STAND-IN for the bench's current sources, never the product:
* exactly 3 mA into irc, 6 mA into ical_dn and out of ical_up, ideal sources behind 1 Mohm
* so that an open node keeps a finite voltage. tests/test_wired.py runs the deck with it.
.subckt cal_sources irc ical_up ical_dn vdd vss
I3 vss irc 3m
I6d vss ical_dn 6m
I6u ical_up vss 6m
Rrc irc vss 1meg
Rd ical_dn vss 1meg
Ru ical_up vdd 1meg
.ends cal_sources
