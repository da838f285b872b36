.subckt vcp up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 code0 code1 ibias_cp vctrl vdd vss
* shared amplifier and bias
xamp code0 code1 ibias_cp vctrl dummy rep pg0 pg1 pg2 pcas ng0 ng1 ng2 vdd vss cp_amp

* replica element, both halves on into rep, for the up trim
xrep vdd vss vdd vss pg0 pg1 pg2 pcas ng0 ng1 ng2 ibias_cp rep dummy vdd vss cp

* elements, with ibias_cp as their dn cascode gate line
xcp0 up0 upb0 dn0 dnb0 pg0 pg1 pg2 pcas ng0 ng1 ng2 ibias_cp vctrl dummy vdd vss cp
xcp1 up1 upb1 dn1 dnb1 pg0 pg1 pg2 pcas ng0 ng1 ng2 ibias_cp vctrl dummy vdd vss cp
xcp2 up2 upb2 dn2 dnb2 pg0 pg1 pg2 pcas ng0 ng1 ng2 ibias_cp vctrl dummy vdd vss cp
xcp3 up3 upb3 dn3 dnb3 pg0 pg1 pg2 pcas ng0 ng1 ng2 ibias_cp vctrl dummy vdd vss cp
.ends
