.subckt vpfd ref fb0 fb1 fb2 fb3 hold up0 up1 up2 up3 upb0 upb1 upb2 upb3 dn0 dn1 dn2 dn3 dnb0 dnb1 dnb2 dnb3 vdd vss
* one reference buffer drives all four
xbuf ref refd vdd vss ref_buf
xpfd0 refd fb0 hold up0 upb0 dn0 dnb0 vdd vss pfd
xpfd1 refd fb1 hold up1 upb1 dn1 dnb1 vdd vss pfd
xpfd2 refd fb2 hold up2 upb2 dn2 dnb2 vdd vss pfd
xpfd3 refd fb3 hold up3 upb3 dn3 dnb3 vdd vss pfd
.ends
