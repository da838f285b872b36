* the ring's next stages as in the analog top: the divider's two CML cells with their level
* shifters, the phase selector, the phase sampler on all four stages, and the output buffer with
* the tile's clock load

.subckt osc_loads clkp clkn clkq clkqb a1p a1n a3p a3n ibias_mmd ibias_sel ibias_buf vddh vdd vss

* divider, dividing by two in both cells
* the CMOS cells are left out: their latches under a static clock leave the operating point
* without a unique solution, and the ring sees them only through the clock level shifter
xcell1 clkp clkn mod2n x2n p0n fo1p fo1n mod1p mod1n modp modn ibias_mmd vddh vss div23_cml
xcell2 fo1p fo1n mod3n x3n p1n fo2p fo2n mod2p mod2n x2p x2n ibias_mmd vddh vss div23_cml
xshift0 vss p0n ibias_mmd vdd vddh vss ls_cmos2cml
xshift1 vss p1n ibias_mmd vdd vddh vss ls_cmos2cml
xshiftmod vss mod3n ibias_mmd vdd vddh vss ls_cmos2cml
xshiftx vss x3n ibias_mmd vdd vddh vss ls_cmos2cml
xshiftclk fo2p fo2n clk3 ibias_mmd vdd vddh vss ls_cml2cmos
xclk3 clk3 vss cparasitic c=5f

* selector, every element on lead
xsel clkp clkn modp modn vss vss vss vss fb0 fb1 fb2 fb3 lead lag ibias_sel vddh vdd vss phase_selector

* sampler, idle: its comparators evaluate only in a short pulse after each rising edge of ref, so
* either level of ref leaves them in reset
xsampler clkp clkn a1n a1p clkqb clkq a3n a3p vss phase0 phase1 phase2 phase3 vdd vss phase_sampler

* buffer into the tile
xbuf clkq clkqb clk_out ibias_buf vddh vdd vss outbuf
xtile clk_out vss cap_cmim w=8.2u l=8.2u m=1

.ends osc_loads
