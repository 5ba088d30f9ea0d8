cal_rep_idle: cal_rep's supply and bench pin currents and the current into the board's rcal with cal_on low
.include spice/cal_rep.sp
.include benches/cal_sources.sp

VSS vss 0 0
VDDR vddr 0 {vdd}   ; cal_rep alone
VDDB vddb 0 {vdd}   ; bench currents, left running

* codes as a calibration leaves them (count 11 and the half leg), cal_on low
Xrep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15
+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15
+ half cal_on ical_up ical_dn irc rcal repup repdn vddr vss cal_rep
Xsrc irc_source ical_up_source ical_dn_source vddb vss cal_sources
* the bench pins, each positive as a calibration drives it: the pull-down switch left on
* passes the bench's 6 mA from VDDB through ical_dn to vss, which VDDR does not see
Vsense_up ical_up ical_up_source 0   ; out of ical_up into the sink
Vsense_dn ical_dn_source ical_dn 0   ; into ical_dn
Vsense_rc irc_source irc 0   ; into irc
Rcal rcal vss 100   ; board resistor
Rcal_on vss cal_on 1k   ; a small cell's output
Reu0 vddr eu0 1k
Red0 vddr ed0 1k
Reu1 vddr eu1 1k
Red1 vddr ed1 1k
Reu2 vddr eu2 1k
Red2 vddr ed2 1k
Reu3 vddr eu3 1k
Red3 vddr ed3 1k
Reu4 vddr eu4 1k
Red4 vddr ed4 1k
Reu5 vddr eu5 1k
Red5 vddr ed5 1k
Reu6 vddr eu6 1k
Red6 vddr ed6 1k
Reu7 vddr eu7 1k
Red7 vddr ed7 1k
Reu8 vddr eu8 1k
Red8 vddr ed8 1k
Reu9 vddr eu9 1k
Red9 vddr ed9 1k
Reu10 vddr eu10 1k
Red10 vddr ed10 1k
Reu11 vss eu11 1k
Red11 vss ed11 1k
Reu12 vss eu12 1k
Red12 vss ed12 1k
Reu13 vss eu13 1k
Red13 vss ed13 1k
Reu14 vss eu14 1k
Red14 vss ed14 1k
Reu15 vss eu15 1k
Red15 vss ed15 1k
Rhalf vddr half 1k

.control
op
let cal_rep_idle_supply_ua = -i(VDDR) * 1e6
let cal_rep_idle_ical_up_ua = i(Vsense_up) * 1e6
let cal_rep_idle_ical_dn_ua = i(Vsense_dn) * 1e6
let cal_rep_idle_irc_ua = i(Vsense_rc) * 1e6
let cal_rep_rcal_ua = v(rcal) / 100 * 1e6

* the largest magnitude of the four, max(x, y) = (x + y + |x - y|) / 2; no one-letter
* names, because ngspice reads an undefined c as the speed of light
let supply_part = abs(cal_rep_idle_supply_ua)
let up_part = abs(cal_rep_idle_ical_up_ua)
let down_part = abs(cal_rep_idle_ical_dn_ua)
let irc_part = abs(cal_rep_idle_irc_ua)
let supply_or_up = (supply_part + up_part + abs(supply_part - up_part)) / 2
let down_or_irc = (down_part + irc_part + abs(down_part - irc_part)) / 2
let cal_rep_idle_ua = (supply_or_up + down_or_irc + abs(supply_or_up - down_or_irc)) / 2

print cal_rep_idle_supply_ua
print cal_rep_idle_ical_up_ua
print cal_rep_idle_ical_dn_ua
print cal_rep_idle_irc_ua
print cal_rep_idle_ua
print cal_rep_rcal_ua
.endc
.end
