* ammvec vector-modulator amplifier, one channel

* unit cell
.subckt vm_unit in_p in_n sum_p sum_n tail g_st g_cr g_bl vdd vss
xin_p d_p in_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ 83 uA at gm/Id near 15, low overdrive leaves the tail sinks room at ss
xin_n d_n in_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* plus side cascodes
xcas_st_p sum_p g_st d_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ four times the input current density, which keeps the sum nodes light
xcas_cr_p sum_n g_cr d_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas_bl_p vdd g_bl d_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* minus side cascodes
xcas_st_n sum_n g_st d_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas_cr_n sum_p g_cr d_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcas_bl_n vdd g_bl d_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vm_unit

.subckt vm_amp in_p in_n sum_p sum_n tail0 tail1 tail2 tail3 g_st0 g_st1 g_st2 g_st3 g_cr0 g_cr1 g_cr2 g_cr3 g_bl0 g_bl1 g_bl2 g_bl3 vdd vss

* cell 0, 1 unit
xcell0_0 in_p in_n sum_p sum_n tail0 g_st0 g_cr0 g_bl0 vdd vss vm_unit

* cell 1, 2 units
xcell1_0 in_p in_n sum_p sum_n tail1 g_st1 g_cr1 g_bl1 vdd vss vm_unit
xcell1_1 in_p in_n sum_p sum_n tail1 g_st1 g_cr1 g_bl1 vdd vss vm_unit

* cell 2, 4 units
xcell2_0 in_p in_n sum_p sum_n tail2 g_st2 g_cr2 g_bl2 vdd vss vm_unit
xcell2_1 in_p in_n sum_p sum_n tail2 g_st2 g_cr2 g_bl2 vdd vss vm_unit
xcell2_2 in_p in_n sum_p sum_n tail2 g_st2 g_cr2 g_bl2 vdd vss vm_unit
xcell2_3 in_p in_n sum_p sum_n tail2 g_st2 g_cr2 g_bl2 vdd vss vm_unit

* cell 3, 8 units
xcell3_0 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_1 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_2 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_3 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_4 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_5 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_6 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit
xcell3_7 in_p in_n sum_p sum_n tail3 g_st3 g_cr3 g_bl3 vdd vss vm_unit

.ends vm_amp
