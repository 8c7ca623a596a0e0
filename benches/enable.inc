* enable.inc: the macro awake from t = 0: en high through 50 ohm, iref on.
Ven en_s 0 {vdd}
Ren en_s en 50
* iref: 50 uA pushed into the pin from vdda, with 10 Mohm beside it (a real reference's output resistance)
Iiref vdda iref 50u
Riref vdda iref 10Meg
* The sequencer's ready flip-flop has no reset while en stays high: start it set, the macro awake and ready.
* Its master and slave nodes are held set while the operating point is found: a nodeset on ready alone is lost
* when the operating point falls back to true gmin stepping, and ready then starts low.
.nodeset v(ready)=1.6
.ic v(xdut.xseq.x6.a_543_47#)=0 v(xdut.xseq.x6.a_1108_47#)=1.6
