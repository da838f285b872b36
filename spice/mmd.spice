* multi-modulus divider, 16 to 31

.subckt mmd clkp clkn ratio0 ratio1 ratio2 ratio3 modp modn div16 ibias vddh vdd vss

* cml cells, ring and ring/2
xcell1 clkp clkn mod2n x2n p0n fo1p fo1n mod1p mod1n modp modn ibias vddh vss div23_cml
xcell2 fo1p fo1n mod3n x3n p1n fo2p fo2n mod2p mod2n x2p x2n ibias vddh vss div23_cml

* ratio bits into the cml cells
xshift0 ratio0 p0n ibias vdd vddh vss ls_cmos2cml
xshift1 ratio1 p1n ibias vdd vddh vss ls_cmos2cml

* clock down to the cmos cells
xshiftclk fo2p fo2n clk3 ibias vdd vddh vss ls_cml2cmos

* cmos cells; the last one has no early copy to pass on
xcell3 clk3 mod4 mod4 ratio2 fo3 mod3 x3 vdd vss div23_cmos
xcell4 fo3 vdd vss ratio3 div16 mod4 x4 vdd vss div23_cmos

* modulus and its early copy back up
xshiftmod mod3 mod3n ibias vdd vddh vss ls_cmos2cml
xshiftx x3 x3n ibias vdd vddh vss ls_cmos2cml

.ends
