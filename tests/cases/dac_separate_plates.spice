* The DAC's first-cut plates for the settings check: every 1.15 um plate its own
* cap_cmim, in binary trees of two-instance subcircuits. make settings-check puts
* these in place of the merged strips in a copy of the DAC.

.subckt drytwin_dac_separate_1 top bottom
xc top bottom cap_cmim w=1.15u l=1.15u
.ends drytwin_dac_separate_1

.subckt drytwin_dac_separate_2 top bottom
x0 top bottom drytwin_dac_separate_1
x1 top bottom drytwin_dac_separate_1
.ends drytwin_dac_separate_2

.subckt drytwin_dac_separate_4 top bottom
x0 top bottom drytwin_dac_separate_2
x1 top bottom drytwin_dac_separate_2
.ends drytwin_dac_separate_4

.subckt drytwin_dac_separate_8 top bottom
x0 top bottom drytwin_dac_separate_4
x1 top bottom drytwin_dac_separate_4
.ends drytwin_dac_separate_8

.subckt drytwin_dac_separate_16 top bottom
x0 top bottom drytwin_dac_separate_8
x1 top bottom drytwin_dac_separate_8
.ends drytwin_dac_separate_16

.subckt drytwin_dac_separate_32 top bottom
x0 top bottom drytwin_dac_separate_16
x1 top bottom drytwin_dac_separate_16
.ends drytwin_dac_separate_32

.subckt drytwin_dac_separate_64 top bottom
x0 top bottom drytwin_dac_separate_32
x1 top bottom drytwin_dac_separate_32
.ends drytwin_dac_separate_64

.subckt drytwin_dac_separate_128 top bottom
x0 top bottom drytwin_dac_separate_64
x1 top bottom drytwin_dac_separate_64
.ends drytwin_dac_separate_128

.subckt drytwin_dac_separate_256 top bottom
x0 top bottom drytwin_dac_separate_128
x1 top bottom drytwin_dac_separate_128
.ends drytwin_dac_separate_256
