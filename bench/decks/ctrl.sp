* ----------------------------------------------------------------------------
* ctrl.sp      Controller as a d_cosim instance for the loop decks
* ----------------------------------------------------------------------------
* The including deck sets vdd, the band code b0v b1v b2v (0 or vdd) and the
* preset code's levels in the operating point vdm0 to vdm3 (0 or 1),
* drives rst_n, and places ctrl_cosim.vvp in the run folder. That build
* comes from bench/cosim/ctrl_cosim.sv (make cosim) or, in the loop bench,
* from bench/cosim/ctrl_resume.sv, which has the same ports.

* band code as logic levels
vctrlc0 ctrl_c0 0 {b0v}
vctrlc1 ctrl_c1 0 {b1v}
vctrlc2 ctrl_c2 0 {b2v}

* inputs
actrlin [clk100 rst_n fb_clk cmp_hi cmp_lo ctrl_c0 ctrl_c1 ctrl_c2]
+ [ctrl_clk ctrl_rstn ctrl_fb ctrl_hi ctrl_lo ctrl_d0 ctrl_d1 ctrl_d2] ctrl_adc

* controller, ports in the order of both wrappers
actrl [ctrl_clk ctrl_rstn ctrl_fb ctrl_hi ctrl_lo ctrl_d0 ctrl_d1 ctrl_d2]
+ [ctrl_b0 ctrl_b1 ctrl_b2 ctrl_inph ctrl_cpen ctrl_pre ctrl_drst ctrl_stb
+ ctrl_prst ctrl_lck ctrl_vd0 ctrl_vd1 ctrl_vd2 ctrl_vd3] ctrl_logic

* outputs, through 1 kOhm into the analog nodes
* The instance's outputs read 0 in the operating point, before the
* controller has run. The outputs that reset high come inverted and pass
* an inverting bridge, so the operating point holds the reset levels and
* the preset defines the lines.
actrlinv [ctrl_b0 ctrl_b1 ctrl_inph ctrl_pre ctrl_prst]
+ [ctrl_b0a ctrl_b1a ctrl_inpha ctrl_prea ctrl_prsta] ctrl_dac_inverting
actrlout [ctrl_b2 ctrl_cpen ctrl_drst ctrl_stb ctrl_lck]
+ [ctrl_b2a ctrl_cpena ctrl_drsta ctrl_stba ctrl_lock] ctrl_dac

* The preset settles the lines over microseconds, so the operating point
* must already hold the code that the controller will drive. Each code bit
* leaves the wrapper exclusive-ored with its level vdmN there, and its
* bridge swaps its levels where vdmN is 1.
actrlvd0 [ctrl_vd0] [ctrl_vd0a] ctrl_dac_vd0
actrlvd1 [ctrl_vd1] [ctrl_vd1a] ctrl_dac_vd1
actrlvd2 [ctrl_vd2] [ctrl_vd2a] ctrl_dac_vd2
actrlvd3 [ctrl_vd3] [ctrl_vd3a] ctrl_dac_vd3
rctrlb0   ctrl_b0a   b0        1k
rctrlb1   ctrl_b1a   b1        1k
rctrlb2   ctrl_b2a   b2        1k
rctrlinph ctrl_inpha inphase   1k
rctrlcpen ctrl_cpena cp_en     1k
rctrlpre  ctrl_prea  preset    1k
rctrldrst ctrl_drsta div_rst_n 1k
rctrlstb  ctrl_stba  strobe    1k
rctrlprst ctrl_prsta pfd_rst   1k
rctrlvd0  ctrl_vd0a  vdc0      1k
rctrlvd1  ctrl_vd1a  vdc1      1k
rctrlvd2  ctrl_vd2a  vdc2      1k
rctrlvd3  ctrl_vd3a  vdc3      1k

* The outputs move a flip-flop's clock-to-Q after the clk100 edge, which
* itself follows a reference edge. The bridges' default 1 ns would shift the
* PFD release and the mux change by a fifth of a reference period towards
* the next edges, so every delay below is set to the kit cells' own.
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p)
.model ctrl_dac_inverting dac_bridge(out_low={vdd} out_high=0
+ out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_dac_vd0 dac_bridge(out_low={vdd*vdm0} out_high={vdd*(1-vdm0)}
+ out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_dac_vd1 dac_bridge(out_low={vdd*vdm1} out_high={vdd*(1-vdm1)}
+ out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_dac_vd2 dac_bridge(out_low={vdd*vdm2} out_high={vdd*(1-vdm2)}
+ out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_dac_vd3 dac_bridge(out_low={vdd*vdm3} out_high={vdd*(1-vdm3)}
+ out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]
+ delay=300p
