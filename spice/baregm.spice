* baregm: ladder, tuning loop and range driver
* eaout and pgate of the loop are one net here; only the loop bench opens them

.subckt baregm inp inn outp outn vcm iref range_lo vdd vss
xtune vdd vss iref vddi vcm pgate pgate tune
xrange range_lo conn connb park parkb vdd vss rangedrv
xladder inp inn outp outn vddi vcm conn connb park parkb vdd vss ladder
.ends
