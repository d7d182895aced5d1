* ammvec channel current DAC with gain trim and cascode gate drivers

* gate driver, two inverters so that a high enable gives a gate at vdd
.subckt dac_driver en gate vdd vss
xn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives up to 16 cascode gates, about 30 fF
xp2 gate enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dac_driver

* trim bit inverter
.subckt dac_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dac_inv

.subckt dac ibias en_st0 en_st1 en_st2 en_st3 en_cr0 en_cr1 en_cr2 en_cr3 en_bl0 en_bl1 en_bl2 en_bl3 gtrim0 gtrim1 gtrim2 tail0 tail1 tail2 tail3 g_st0 g_st1 g_st2 g_st3 g_cr0 g_cr1 g_cr2 g_cr3 g_bl0 g_bl1 g_bl2 g_bl3 vdd vss

* reference diode, fixed part
* A set gtrim bit opens its segment, so code 7 has the narrowest diode and the largest unit current.
* Every segment sits behind an equally loaded switch so that the drain drops match.
xsw_fix ibias vdd dfix vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same width ratio to its diode as every segment switch
xref_fix dfix ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 18 + 3 x 3 um at code 4 gives 100 uA to 167 uA per unit

* trim segments
xinv_trim0 gtrim0 gtrim_b0 vdd vss dac_inv
xsw_trim0 ibias gtrim_b0 dtrim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_trim0 dtrim0 ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one step is a sixth of the fixed width, 0.5 to 0.6 dB of channel gain at tt
xinv_trim1 gtrim1 gtrim_b1 vdd vss dac_inv
xsw_trim1 ibias gtrim_b1 dtrim1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_trim1 dtrim1 ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv_trim2 gtrim2 gtrim_b2 vdd vss dac_inv
xsw_trim2 ibias gtrim_b2 dtrim2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_trim2 dtrim2 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail sinks
xtail0_0 tail0 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ 167 uA, vdsat near 0.16 V, long for output resistance
xtail1_0 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail1_1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail2_0 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail2_1 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail2_2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail2_3 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_0 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_1 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_2 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_4 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_5 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_6 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xtail3_7 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* gate drivers
xdrv_st0 en_st0 g_st0 vdd vss dac_driver
xdrv_st1 en_st1 g_st1 vdd vss dac_driver
xdrv_st2 en_st2 g_st2 vdd vss dac_driver
xdrv_st3 en_st3 g_st3 vdd vss dac_driver
xdrv_cr0 en_cr0 g_cr0 vdd vss dac_driver
xdrv_cr1 en_cr1 g_cr1 vdd vss dac_driver
xdrv_cr2 en_cr2 g_cr2 vdd vss dac_driver
xdrv_cr3 en_cr3 g_cr3 vdd vss dac_driver
xdrv_bl0 en_bl0 g_bl0 vdd vss dac_driver
xdrv_bl1 en_bl1 g_bl1 vdd vss dac_driver
xdrv_bl2 en_bl2 g_bl2 vdd vss dac_driver
xdrv_bl3 en_bl3 g_bl3 vdd vss dac_driver

.ends dac
