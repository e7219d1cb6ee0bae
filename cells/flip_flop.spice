* ============================================================================
* flip_flop.spice  -  flip-flops and a latch with asynchronous reset or set
* ============================================================================
* Flip-flops and a latch of the analog blocks. Each storage node carries a
* 20 fF MIM, which is part of the design and is drawn with the cell. The
* capacitors were added while the simulator's charge tolerance hid nodes of
* smaller charge (doc/failures/kit_flip_flop_state_flip.rst).
*
* Every storage loop of the flip-flops closes through one weak keeper
* inverter (0.42/12 um NMOS and 0.42/4 um hvt PMOS, 4.5 and 2.3 uA at tt),
* so that a time step of up to the benches' 20 ns bound cannot carry a loop
* into its other state, because the keeper cannot swing the loop's 40 fF
* across the switching point within one step
* (doc/failures/latch_flips_step_control.rst).
* Both transmission gates of a flip-flop take their gates from the local
* pair clkb and clk_buffered, so the slave closes before the master opens
* (doc/failures/own_flip_flop_falling_edge.rst).
.subckt flip_flop_reset clk d reset_b q vdd vss
* clock and control inverters
xclk_n  clkb   clk    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_p  clkb   clk    vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf_n  clk_buffered clkb vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_p  clk_buffered clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xctl_n  ctl_i  reset_b vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctl_p  ctl_i  reset_b vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* master, open while clk is low
xtg1_n  m1     clkb   d     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg1_p  m1     clk_buffered d     vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_n1  m2     m1     m2_s  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_n2  m2_s   reset_b vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_p1  m2     m1     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_p2  m2     reset_b vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmf_n   mf     m2     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf_p   mf     m2     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg2_n  m1     clk_buffered mf    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg2_p  m1     clkb   mf    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slave, open while clk is high
xtg3_n  s1     clk_buffered m2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg3_p  s1     clkb   m2    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_n1   q      s1     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_n2   q      ctl_i  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_p1   q      s1     q_s   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_p2   q_s    ctl_i  vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsf_n   sf     q      vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf_p   sf     q      vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg4_n  s1     clkb   sf    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg4_p  s1     clk_buffered sf    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* storage capacitors, 19.8 fF each, and the clocks' wire loads
cw1  clkb   vss 2f
cw2  clk_buffered vss 2f
xstore2 ctl_i  vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore3 m1     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore4 m2     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore5 mf     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore6 s1     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore7 sf     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore8 q      vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends flip_flop_reset

.subckt flip_flop_set clk d set_b q vdd vss
* clock and control inverters
xclk_n  clkb   clk    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_p  clkb   clk    vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf_n  clk_buffered clkb vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf_p  clk_buffered clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xctl_n  ctl_i  set_b   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctl_p  ctl_i  set_b   vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* master, open while clk is low
xtg1_n  m1     clkb   d     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg1_p  m1     clk_buffered d     vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_n1  m2     m1     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_n2  m2     ctl_i  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_p1  m2     m1     m2_s  vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_p2  m2_s   ctl_i  vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmf_n   mf     m2     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf_p   mf     m2     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg2_n  m1     clk_buffered mf    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg2_p  m1     clkb   mf    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slave, open while clk is high
xtg3_n  s1     clk_buffered m2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg3_p  s1     clkb   m2    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_n1   q      s1     q_s   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_n2   q_s    set_b   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_p1   q      s1     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_p2   q      set_b   vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsf_n   sf     q      vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf_p   sf     q      vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg4_n  s1     clkb   sf    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg4_p  s1     clk_buffered sf    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* storage capacitors, 19.8 fF each, and the clocks' wire loads
cw1  clkb   vss 2f
cw2  clk_buffered vss 2f
xstore2 ctl_i  vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore3 m1     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore4 m2     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore5 mf     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore6 s1     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore7 sf     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore8 q      vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends flip_flop_set

.subckt latch_set gate d set_b q vdd vss
* gate and control inverters
xgate_n gateb  gate   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_p gateb  gate   vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xctl_n  ctl_i  set_b  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctl_p  ctl_i  set_b  vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch, open while gate is low
* Its keeper stays a minimum inverter: the comparator's decision can arrive
* as the latch closes, and a weak keeper left it resolving for 80 ns at
* ss_cold, past the clock driver's sampling of skip.
xtg1_n  m1     gateb  d     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg1_p  m1     gate   d     vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_n1  m2     m1     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_n2  m2     ctl_i  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2_p1  m2     m1     m2_s  vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2_p2  m2_s   ctl_i  vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmf_n   mf     m2     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf_p   mf     m2     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtg2_n  m1     gate   mf    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg2_p  m1     gateb  mf    vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output
xq_n    q      m2     vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_p    q      m2     vdd   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* storage capacitors, 19.8 fF each, and the gate's wire load
cw1  gateb  vss 2f
xstore2 ctl_i  vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore3 m1     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore4 m2     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore5 mf     vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xstore6 q      vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends latch_set
