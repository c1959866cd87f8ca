.subckt clockgen clk p1 p1b p1e p2 p2b lat vdd vss

* clock input
xck1 clkb clk vdd vss sg13g2_inv_2
xck2 clkd clkb vdd vss sg13g2_inv_1

* non-overlap pair
* each nor waits for the other phase's driven output, so the gaps hold with the real loads
xnor1 s1 clkb back2 vdd vss sg13g2_nor2_1
xnor2 s2 clkd back1 vdd vss sg13g2_nor2_1

* early phase and latch clock, from one node
* lat is never moved: the encoder registers the comparators on clk rising and they hold until lat
* falls. p1e is not delayed behind lat either: from 0.15 ns after lat rises the comparators kick the
* pins by up to 3.7 % of the input, and with p1e one or two delay cells behind lat the mdac sampled
* 0.6 or 1.6 % of it, 3.0 or 7.9 LSB of error against the source at tt (doc/failures.rst).
xe1 s1b s1 vdd vss sg13g2_inv_2
xe2 p1e s1b vdd vss sg13g2_inv_2 $ two top-plate gates of 4u and 40 fF of line
xe3 lat s1b vdd vss sg13g2_buf_8 $ 14 comparator clock inputs and the line

* sampling phase, 1.5 ns behind p1e on both edges
* The sampling gates open after the comparators have decided, because the 36u pmos dumps its channel
* charge onto the input pins. Opening 0.45 ns after p1e, they turned a decision 7 mV from a threshold.
xd1 s1da s1 vdd vss sg13g2_dlygate4sd3_1
xd2 s1d s1da vdd vss sg13g2_buf_1
xd3 s1dx s1d vdd vss sg13g2_dlygate4sd3_1
xd4 s1dy s1dx vdd vss sg13g2_dlygate4sd3_1
xd5 s1dz s1dy vdd vss sg13g2_dlygate4sd3_1
xp1 s1db s1dz vdd vss sg13g2_inv_2
xp2 p1 s1db vdd vss sg13g2_inv_8 $ 17 nmos gates of 6u and the line
xp3 p1b s1db vdd vss sg13g2_buf_8 $ 17 pmos gates of 36u and the line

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
