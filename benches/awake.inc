* awake.inc: the macro awake from t = 0: en high through 50 ohm, iref on, clk running at 100 MHz through 50 ohm.
* clk: 100 ps edges; rising edges cross 50% at 5, 15, 25 ns ..., falling (update) edges at 10, 20, 30 ns ...
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Ven en_s 0 {vdd}
Ren en_s en 50
* iref: 50 uA pushed into the pin from vdda, with 10 Mohm beside it (a real reference's output resistance)
Iiref vdda iref 50u
Riref vdda iref 10Meg
