* sided_cal_sources: a TEST STAND-IN for the bench's current sources, never the product:
* exactly 3 mA into irc, 6 mA into ical_dn and 5.7 mA out of ical_up (the two differ, so that a
* deck that reads one direction's current for the other reads a wrong resistance), ideal sources
* behind 1 Mohm so that an open node keeps a finite voltage. tests/test_wired.py runs the decks
* with it.
.subckt cal_sources irc ical_up ical_dn vdd vss
I3 vss irc 3m
I6d vss ical_dn 6m
I6u ical_up vss 5.7m
Rrc irc vss 1meg
Rd ical_dn vss 1meg
Ru ical_up vdd 1meg
.ends cal_sources
