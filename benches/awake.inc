* awake.inc: the macro awake from t = 0 (benches/enable.inc), clk running at 100 MHz through 50 ohm.
* clk: 100 ps edges; rising edges cross 50% at 5, 15, 25 ns ..., falling (update) edges at 10, 20, 30 ns ...
.include benches/enable.inc
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
