* enable.inc: the macro awake from t = 0: en high through 50 ohm, iref on.
Ven en_s 0 {vdd}
Ren en_s en 50
* iref: 50 uA pushed into the pin from vdda, with 10 Mohm beside it (a real reference's output resistance)
Iiref vdda iref 50u
Riref vdda iref 10Meg
