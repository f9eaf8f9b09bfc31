* ============================================================================
* assefil.spice
* Top level of the self-trimming reconstruction filter
* ============================================================================

.subckt assefil inp inn outp outn ibias vref clk clk_dig
+ code0 code1 code2 code3 code4 charge strobe_en done cmp vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xfilter inp inn outp outn nbias vcm b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss filter

xbias ibias nbias vdd vss bias
xvcm  vref vcm vdd vss vcm

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* The latch of dlclkp holds done_n while clk is high, so the gate never
* clips a pulse when done rises just after an edge. done_n drives one gate
* input, so inv_1 and dlclkp_1 are the smallest cells that serve.
xdone_inv  done vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1
xclock_gate clk done_n vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1

* Separate drivers keep the logic's load off the calibrator's clock.
* clkbuf_4 drives the two flops and their wire, clkbuf_2 the logic's clock
* input.
xclock_cal   clk_gated vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
xclock_logic clk_gated vss vss vdd vdd clk_dig sky130_fd_sc_hd__clkbuf_2

* ----------------------------------------------------------------------------
* Calibrator
* ----------------------------------------------------------------------------
* The threshold's leg goes to the vref pin, not to vcm, whose resistor
* would carry its current and lift the output common mode.
xcalibrator clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n cmp vref vdd vss
+ calibrator

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* inv_4 pairs: each line drives the switches of twelve banks and the replica.
xcode0_n code0 vss vss vdd vdd b0n sky130_fd_sc_hd__inv_4
xcode0_p b0n   vss vss vdd vdd b0  sky130_fd_sc_hd__inv_4
xcode1_n code1 vss vss vdd vdd b1n sky130_fd_sc_hd__inv_4
xcode1_p b1n   vss vss vdd vdd b1  sky130_fd_sc_hd__inv_4
xcode2_n code2 vss vss vdd vdd b2n sky130_fd_sc_hd__inv_4
xcode2_p b2n   vss vss vdd vdd b2  sky130_fd_sc_hd__inv_4
xcode3_n code3 vss vss vdd vdd b3n sky130_fd_sc_hd__inv_4
xcode3_p b3n   vss vss vdd vdd b3  sky130_fd_sc_hd__inv_4
xcode4_n code4 vss vss vdd vdd b4n sky130_fd_sc_hd__inv_4
xcode4_p b4n   vss vss vdd vdd b4  sky130_fd_sc_hd__inv_4

.ends assefil
