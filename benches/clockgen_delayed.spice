* a variant of spice/clockgen.spice for the kick comparison, not part of the stage:
* p1e two delay cells behind lat (0.61 to 0.83 ns), which brings the mdac's instant onto the flash's,
* and p1 behind it, the clock generator of signoff/attempts/sampling_skew_2.txt. benches/kick.py says
* how it is run.
.subckt clockgen clk p1 p1b p1e p2 p2b lat vdd vss

* clock input
xck1 clkb clk vdd vss sg13g2_inv_2
xck2 clkd clkb vdd vss sg13g2_inv_1

* non-overlap pair
* each nor waits for the other phase's driven output, so the gaps hold with the real loads
xnor1 s1 clkb back2 vdd vss sg13g2_nor2_1
xnor2 s2 clkd back1 vdd vss sg13g2_nor2_1

* latch clock, as in the stage
xe1 s1b s1 vdd vss sg13g2_inv_2
xe3 lat s1b vdd vss sg13g2_buf_8

* early phase, two delay cells behind lat
xe4 s1ea s1 vdd vss sg13g2_dlygate4sd3_1
xe5 s1eb s1ea vdd vss sg13g2_dlygate4sd3_1
xe2 p1e s1eb vdd vss sg13g2_buf_2

* sampling phase, one delay cell and a buffer behind p1e
xd1 s1da s1eb vdd vss sg13g2_dlygate4sd3_1
xd2 s1d s1da vdd vss sg13g2_buf_1
xp1 s1db s1d vdd vss sg13g2_inv_2
xp2 p1 s1db vdd vss sg13g2_inv_8
xp3 p1b s1db vdd vss sg13g2_buf_8

* amplify phase
xa1 s2b s2 vdd vss sg13g2_inv_2
xa2 p2 s2b vdd vss sg13g2_inv_8 $ flip and cmfb gates, 21 logic inputs
xa3 p2b s2b vdd vss sg13g2_buf_8

* gap delays
xg11 back1a p1 vdd vss sg13g2_dlygate4sd3_1
xg12 back1b back1a vdd vss sg13g2_dlygate4sd3_1
xg13 back1c back1b vdd vss sg13g2_dlygate4sd3_1
xg14 back1 back1c vdd vss sg13g2_dlygate4sd1_1
xg21 back2a p2 vdd vss sg13g2_dlygate4sd3_1
xg22 back2b back2a vdd vss sg13g2_dlygate4sd3_1
xg23 back2 back2b vdd vss sg13g2_buf_1

* wiring
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xwb1 back1 vss cparasitic c=2f
xwb2 back2 vss cparasitic c=2f
.ends
