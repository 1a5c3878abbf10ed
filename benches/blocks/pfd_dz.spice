pfd_dz block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/pfd_dz.spice
.include ../../circuits/fll_cp.spice

Vdd vdd 0 1.8

* CLOCKS
* 100 MHz through 50 ohm with 100 ps edges, first edges at 2 ns
Vref ref_source 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Rref ref_source ref 50
Vdiv div_source 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Rdiv div_source div32 50

* CONTROLS
Vacquire acquire 0 1.8
* clear at the start, and again after the pulses of the edge at 32 ns or 1.032 us
Vclear clear 0 pwl(0 1.8 1n 1.8 1.1n 0 34n 0 34.1n 1.8 35.5n 1.8 35.6n 0 1.034u 0 1.0341u 1.8 1.0355u 1.8 1.0356u 0)

* realign stays low until its own run
Vrealign realign 0 pulse(0 1.8 1 20p 20p 10n 1)
Xpfd vdd 0 ref div32 up dn acquire fll_act clear realign pfd_dz
* Both outputs start low. Each run starts from an operating point, where the output latches
* can settle either way, and with DN set a constant spacing pairs each div32 edge with the
* next ref edge for the whole run.
.ic v(xpfd.up_raw)=0 v(xpfd.dn_raw)=0

* LOADS
* the pump in its fast gear with its outputs held mid-window
Iib vdd ib_cp 10u
Ven en 0 1.8
Vgear gear 0 1.8
Vtune vtune 0 0.9
Vc1 c1 0 0.9
Xpump vdd 0 up dn en gear vtune c1 ib_cp fll_cp
* synchroniser input in the logic
Cact fll_act 0 5f

* TIME STEPS
Vsteps steps 0 PWL(1.021500e-06 0 1.021505e-06 0.001 1.021510e-06 0 1.021515e-06 0.001 1.021520e-06 0 1.021525e-06 0.001 1.021530e-06 0 1.021535e-06 0.001
+ 1.021540e-06 0 1.021545e-06 0.001 1.021550e-06 0 1.021555e-06 0.001 1.021560e-06 0 1.021565e-06 0.001 1.021570e-06 0 1.021575e-06 0.001
+ 1.021580e-06 0 1.021585e-06 0.001 1.021590e-06 0 1.021595e-06 0.001 1.021600e-06 0 1.021605e-06 0.001 1.021610e-06 0 1.021615e-06 0.001
+ 1.021620e-06 0 1.021625e-06 0.001 1.021630e-06 0 1.021635e-06 0.001 1.021640e-06 0 1.021645e-06 0.001 1.021650e-06 0 1.021655e-06 0.001
+ 1.021660e-06 0 1.021665e-06 0.001 1.021670e-06 0 1.021675e-06 0.001 1.021680e-06 0 1.021685e-06 0.001 1.021690e-06 0 1.021695e-06 0.001
+ 1.021700e-06 0 1.021705e-06 0.001 1.021710e-06 0 1.021715e-06 0.001 1.021720e-06 0 1.021725e-06 0.001 1.021730e-06 0 1.021735e-06 0.001
+ 1.021740e-06 0 1.021745e-06 0.001 1.021750e-06 0 1.021755e-06 0.001 1.021760e-06 0 1.021765e-06 0.001 1.021770e-06 0 1.021775e-06 0.001
+ 1.021780e-06 0 1.021785e-06 0.001 1.021790e-06 0 1.021795e-06 0.001 1.021800e-06 0 1.021805e-06 0.001 1.021810e-06 0 1.021815e-06 0.001
+ 1.021820e-06 0 1.021825e-06 0.001 1.021830e-06 0 1.021835e-06 0.001 1.021840e-06 0 1.021845e-06 0.001 1.021850e-06 0 1.021855e-06 0.001
+ 1.021860e-06 0 1.021865e-06 0.001 1.021870e-06 0 1.021875e-06 0.001 1.021880e-06 0 1.021885e-06 0.001 1.021890e-06 0 1.021895e-06 0.001
+ 1.021900e-06 0 1.021905e-06 0.001 1.021910e-06 0 1.021915e-06 0.001 1.021920e-06 0 1.021925e-06 0.001 1.021930e-06 0 1.021935e-06 0.001
+ 1.021940e-06 0 1.021945e-06 0.001 1.021950e-06 0 1.021955e-06 0.001 1.021960e-06 0 1.021965e-06 0.001 1.021970e-06 0 1.021975e-06 0.001
+ 1.021980e-06 0 1.021985e-06 0.001 1.021990e-06 0 1.021995e-06 0.001 1.022000e-06 0 1.022005e-06 0.001 1.022010e-06 0 1.022015e-06 0.001
+ 1.022020e-06 0 1.022025e-06 0.001 1.022030e-06 0 1.022035e-06 0.001 1.022040e-06 0 1.022045e-06 0.001 1.022050e-06 0 1.022055e-06 0.001
+ 1.022060e-06 0 1.022065e-06 0.001 1.022070e-06 0 1.022075e-06 0.001 1.022080e-06 0 1.022085e-06 0.001 1.022090e-06 0 1.022095e-06 0.001
+ 1.022100e-06 0 1.022105e-06 0.001 1.022110e-06 0 1.022115e-06 0.001 1.022120e-06 0 1.022125e-06 0.001 1.022130e-06 0 1.022135e-06 0.001
+ 1.022140e-06 0 1.022145e-06 0.001 1.022150e-06 0 1.022155e-06 0.001 1.022160e-06 0 1.022165e-06 0.001 1.022170e-06 0 1.022175e-06 0.001
+ 1.022180e-06 0 1.022185e-06 0.001 1.022190e-06 0 1.022195e-06 0.001 1.022200e-06 0 1.022205e-06 0.001 1.022210e-06 0 1.022215e-06 0.001
+ 1.022220e-06 0 1.022225e-06 0.001 1.022230e-06 0 1.022235e-06 0.001 1.022240e-06 0 1.022245e-06 0.001 1.022250e-06 0 1.022255e-06 0.001
+ 1.022260e-06 0 1.022265e-06 0.001 1.022270e-06 0 1.022275e-06 0.001 1.022280e-06 0 1.022285e-06 0.001 1.022290e-06 0 1.022295e-06 0.001
+ 1.022300e-06 0 1.022305e-06 0.001 1.022310e-06 0 1.022315e-06 0.001 1.022320e-06 0 1.022325e-06 0.001 1.022330e-06 0 1.022335e-06 0.001
+ 1.022340e-06 0 1.022345e-06 0.001 1.022350e-06 0 1.022355e-06 0.001 1.022360e-06 0 1.022365e-06 0.001 1.022370e-06 0 1.022375e-06 0.001
+ 1.022380e-06 0 1.022385e-06 0.001 1.022390e-06 0 1.022395e-06 0.001 1.022400e-06 0 1.022405e-06 0.001 1.022410e-06 0 1.022415e-06 0.001
+ 1.022420e-06 0 1.022425e-06 0.001 1.022430e-06 0 1.022435e-06 0.001 1.022440e-06 0 1.022445e-06 0.001 1.022450e-06 0 1.022455e-06 0.001
+ 1.022460e-06 0 1.022465e-06 0.001 1.022470e-06 0 1.022475e-06 0.001 1.022480e-06 0 1.022485e-06 0.001 1.022490e-06 0 1.022495e-06 0.001
+ 1.022500e-06 0 1.022505e-06 0.001 1.022510e-06 0 1.022515e-06 0.001 1.022520e-06 0 1.022525e-06 0.001 1.022530e-06 0 1.022535e-06 0.001
+ 1.022540e-06 0 1.022545e-06 0.001 1.022550e-06 0 1.022555e-06 0.001 1.022560e-06 0 1.022565e-06 0.001 1.022570e-06 0 1.022575e-06 0.001
+ 1.022580e-06 0 1.022585e-06 0.001 1.022590e-06 0 1.022595e-06 0.001 1.022600e-06 0 1.022605e-06 0.001 1.022610e-06 0 1.022615e-06 0.001
+ 1.022620e-06 0 1.022625e-06 0.001 1.022630e-06 0 1.022635e-06 0.001 1.022640e-06 0 1.022645e-06 0.001 1.022650e-06 0 1.022655e-06 0.001
+ 1.022660e-06 0 1.022665e-06 0.001 1.022670e-06 0 1.022675e-06 0.001 1.022680e-06 0 1.022685e-06 0.001 1.022690e-06 0 1.022695e-06 0.001
+ 1.022700e-06 0 1.022705e-06 0.001 1.022710e-06 0 1.022715e-06 0.001 1.022720e-06 0 1.022725e-06 0.001 1.022730e-06 0 1.022735e-06 0.001
+ 1.022740e-06 0 1.022745e-06 0.001 1.022750e-06 0 1.022755e-06 0.001 1.022760e-06 0 1.022765e-06 0.001 1.022770e-06 0 1.022775e-06 0.001
+ 1.022780e-06 0 1.022785e-06 0.001 1.022790e-06 0 1.022795e-06 0.001 1.022800e-06 0 1.022805e-06 0.001 1.022810e-06 0 1.022815e-06 0.001
+ 1.022820e-06 0 1.022825e-06 0.001 1.022830e-06 0 1.022835e-06 0.001 1.022840e-06 0 1.022845e-06 0.001 1.022850e-06 0 1.022855e-06 0.001
+ 1.022860e-06 0 1.022865e-06 0.001 1.022870e-06 0 1.022875e-06 0.001 1.022880e-06 0 1.022885e-06 0.001 1.022890e-06 0 1.022895e-06 0.001
+ 1.022900e-06 0 1.022905e-06 0.001 1.022910e-06 0 1.022915e-06 0.001 1.022920e-06 0 1.022925e-06 0.001 1.022930e-06 0 1.022935e-06 0.001
+ 1.022940e-06 0 1.022945e-06 0.001 1.022950e-06 0 1.022955e-06 0.001 1.022960e-06 0 1.022965e-06 0.001 1.022970e-06 0 1.022975e-06 0.001
+ 1.022980e-06 0 1.022985e-06 0.001 1.022990e-06 0 1.022995e-06 0.001 1.023000e-06 0 1.023005e-06 0.001 1.023010e-06 0 1.023015e-06 0.001
+ 1.023020e-06 0 1.023025e-06 0.001 1.023030e-06 0 1.023035e-06 0.001 1.023040e-06 0 1.023045e-06 0.001 1.023050e-06 0 1.023055e-06 0.001
+ 1.023060e-06 0 1.023065e-06 0.001 1.023070e-06 0 1.023075e-06 0.001 1.023080e-06 0 1.023085e-06 0.001 1.023090e-06 0 1.023095e-06 0.001
+ 1.023100e-06 0 1.023105e-06 0.001 1.023110e-06 0 1.023115e-06 0.001 1.023120e-06 0 1.023125e-06 0.001 1.023130e-06 0 1.023135e-06 0.001
+ 1.023140e-06 0 1.023145e-06 0.001 1.023150e-06 0 1.023155e-06 0.001 1.023160e-06 0 1.023165e-06 0.001 1.023170e-06 0 1.023175e-06 0.001
+ 1.023180e-06 0 1.023185e-06 0.001 1.023190e-06 0 1.023195e-06 0.001 1.023200e-06 0 1.023205e-06 0.001 1.023210e-06 0 1.023215e-06 0.001
+ 1.023220e-06 0 1.023225e-06 0.001 1.023230e-06 0 1.023235e-06 0.001 1.023240e-06 0 1.023245e-06 0.001 1.023250e-06 0 1.023255e-06 0.001
+ 1.023260e-06 0 1.023265e-06 0.001 1.023270e-06 0 1.023275e-06 0.001 1.023280e-06 0 1.023285e-06 0.001 1.023290e-06 0 1.023295e-06 0.001
+ 1.023300e-06 0 1.023305e-06 0.001 1.023310e-06 0 1.023315e-06 0.001 1.023320e-06 0 1.023325e-06 0.001 1.023330e-06 0 1.023335e-06 0.001
+ 1.023340e-06 0 1.023345e-06 0.001 1.023350e-06 0 1.023355e-06 0.001 1.023360e-06 0 1.023365e-06 0.001 1.023370e-06 0 1.023375e-06 0.001
+ 1.023380e-06 0 1.023385e-06 0.001 1.023390e-06 0 1.023395e-06 0.001 1.023400e-06 0 1.023405e-06 0.001 1.023410e-06 0 1.023415e-06 0.001
+ 1.023420e-06 0 1.023425e-06 0.001 1.023430e-06 0 1.023435e-06 0.001 1.023440e-06 0 1.023445e-06 0.001 1.023450e-06 0 1.023455e-06 0.001
+ 1.023460e-06 0 1.023465e-06 0.001 1.023470e-06 0 1.023475e-06 0.001 1.023480e-06 0 1.023485e-06 0.001 1.023490e-06 0 1.023495e-06 0.001
+ 1.023500e-06 0 1.023505e-06 0.001 1.023510e-06 0 1.023515e-06 0.001 1.023520e-06 0 1.023525e-06 0.001 1.023530e-06 0 1.023535e-06 0.001
+ 1.023540e-06 0 1.023545e-06 0.001 1.023550e-06 0 1.023555e-06 0.001 1.023560e-06 0 1.023565e-06 0.001 1.023570e-06 0 1.023575e-06 0.001
+ 1.023580e-06 0 1.023585e-06 0.001 1.023590e-06 0 1.023595e-06 0.001 1.023600e-06 0 1.023605e-06 0.001 1.023610e-06 0 1.023615e-06 0.001
+ 1.023620e-06 0 1.023625e-06 0.001 1.023630e-06 0 1.023635e-06 0.001 1.023640e-06 0 1.023645e-06 0.001 1.023650e-06 0 1.023655e-06 0.001
+ 1.023660e-06 0 1.023665e-06 0.001 1.023670e-06 0 1.023675e-06 0.001 1.023680e-06 0 1.023685e-06 0.001 1.023690e-06 0 1.023695e-06 0.001
+ 1.023700e-06 0 1.023705e-06 0.001 1.023710e-06 0 1.023715e-06 0.001 1.023720e-06 0 1.023725e-06 0.001 1.023730e-06 0 1.023735e-06 0.001
+ 1.023740e-06 0 1.023745e-06 0.001 1.023750e-06 0 1.023755e-06 0.001 1.023760e-06 0 1.023765e-06 0.001 1.023770e-06 0 1.023775e-06 0.001
+ 1.023780e-06 0 1.023785e-06 0.001 1.023790e-06 0 1.023795e-06 0.001 1.023800e-06 0 1.023805e-06 0.001 1.023810e-06 0 1.023815e-06 0.001
+ 1.023820e-06 0 1.023825e-06 0.001 1.023830e-06 0 1.023835e-06 0.001 1.023840e-06 0 1.023845e-06 0.001 1.023850e-06 0 1.023855e-06 0.001
+ 1.023860e-06 0 1.023865e-06 0.001 1.023870e-06 0 1.023875e-06 0.001 1.023880e-06 0 1.023885e-06 0.001 1.023890e-06 0 1.023895e-06 0.001
+ 1.023900e-06 0 1.023905e-06 0.001 1.023910e-06 0 1.023915e-06 0.001 1.023920e-06 0 1.023925e-06 0.001 1.023930e-06 0 1.023935e-06 0.001
+ 1.023940e-06 0 1.023945e-06 0.001 1.023950e-06 0 1.023955e-06 0.001 1.023960e-06 0 1.023965e-06 0.001 1.023970e-06 0 1.023975e-06 0.001
+ 1.023980e-06 0 1.023985e-06 0.001 1.023990e-06 0 1.023995e-06 0.001 1.024000e-06 0 1.024005e-06 0.001 1.024010e-06 0 1.024015e-06 0.001
+ 1.024020e-06 0 1.024025e-06 0.001 1.024030e-06 0 1.024035e-06 0.001 1.024040e-06 0 1.024045e-06 0.001 1.024050e-06 0 1.024055e-06 0.001
+ 1.024060e-06 0 1.024065e-06 0.001 1.024070e-06 0 1.024075e-06 0.001 1.024080e-06 0 1.024085e-06 0.001 1.024090e-06 0 1.024095e-06 0.001
+ 1.024100e-06 0 1.024105e-06 0.001 1.024110e-06 0 1.024115e-06 0.001 1.024120e-06 0 1.024125e-06 0.001 1.024130e-06 0 1.024135e-06 0.001
+ 1.024140e-06 0 1.024145e-06 0.001 1.024150e-06 0 1.024155e-06 0.001 1.024160e-06 0 1.024165e-06 0.001 1.024170e-06 0 1.024175e-06 0.001
+ 1.024180e-06 0 1.024185e-06 0.001 1.024190e-06 0 1.024195e-06 0.001 1.024200e-06 0 1.024205e-06 0.001 1.024210e-06 0 1.024215e-06 0.001
+ 1.024220e-06 0 1.024225e-06 0.001 1.024230e-06 0 1.024235e-06 0.001 1.024240e-06 0 1.024245e-06 0.001 1.024250e-06 0 1.024255e-06 0.001
+ 1.024260e-06 0 1.024265e-06 0.001 1.024270e-06 0 1.024275e-06 0.001 1.024280e-06 0 1.024285e-06 0.001 1.024290e-06 0 1.024295e-06 0.001
+ 1.024300e-06 0 1.024305e-06 0.001 1.024310e-06 0 1.024315e-06 0.001 1.024320e-06 0 1.024325e-06 0.001 1.024330e-06 0 1.024335e-06 0.001
+ 1.024340e-06 0 1.024345e-06 0.001 1.024350e-06 0 1.024355e-06 0.001 1.024360e-06 0 1.024365e-06 0.001 1.024370e-06 0 1.024375e-06 0.001
+ 1.024380e-06 0 1.024385e-06 0.001 1.024390e-06 0 1.024395e-06 0.001 1.024400e-06 0 1.024405e-06 0.001 1.024410e-06 0 1.024415e-06 0.001
+ 1.024420e-06 0 1.024425e-06 0.001 1.024430e-06 0 1.024435e-06 0.001 1.024440e-06 0 1.024445e-06 0.001 1.024450e-06 0 1.024455e-06 0.001
+ 1.024460e-06 0 1.024465e-06 0.001 1.024470e-06 0 1.024475e-06 0.001 1.024480e-06 0 1.024485e-06 0.001 1.024490e-06 0 1.024495e-06 0.001
+ 1.024500e-06 0 1.024505e-06 0.001 1.024510e-06 0 1.024515e-06 0.001 1.024520e-06 0 1.024525e-06 0.001 1.024530e-06 0 1.024535e-06 0.001
+ 1.024540e-06 0 1.024545e-06 0.001 1.024550e-06 0 1.024555e-06 0.001 1.024560e-06 0 1.024565e-06 0.001 1.024570e-06 0 1.024575e-06 0.001
+ 1.024580e-06 0 1.024585e-06 0.001 1.024590e-06 0 1.024595e-06 0.001 1.024600e-06 0 1.024605e-06 0.001 1.024610e-06 0 1.024615e-06 0.001
+ 1.024620e-06 0 1.024625e-06 0.001 1.024630e-06 0 1.024635e-06 0.001 1.024640e-06 0 1.024645e-06 0.001 1.024650e-06 0 1.024655e-06 0.001
+ 1.024660e-06 0 1.024665e-06 0.001 1.024670e-06 0 1.024675e-06 0.001 1.024680e-06 0 1.024685e-06 0.001 1.024690e-06 0 1.024695e-06 0.001
+ 1.024700e-06 0 1.024705e-06 0.001 1.024710e-06 0 1.024715e-06 0.001 1.024720e-06 0 1.024725e-06 0.001 1.024730e-06 0 1.024735e-06 0.001
+ 1.024740e-06 0 1.024745e-06 0.001 1.024750e-06 0 1.024755e-06 0.001 1.024760e-06 0 1.024765e-06 0.001 1.024770e-06 0 1.024775e-06 0.001
+ 1.024780e-06 0 1.024785e-06 0.001 1.024790e-06 0 1.024795e-06 0.001 1.024800e-06 0 1.024805e-06 0.001 1.024810e-06 0 1.024815e-06 0.001
+ 1.024820e-06 0 1.024825e-06 0.001 1.024830e-06 0 1.024835e-06 0.001 1.024840e-06 0 1.024845e-06 0.001 1.024850e-06 0 1.024855e-06 0.001
+ 1.024860e-06 0 1.024865e-06 0.001 1.024870e-06 0 1.024875e-06 0.001 1.024880e-06 0 1.024885e-06 0.001 1.024890e-06 0 1.024895e-06 0.001
+ 1.024900e-06 0 1.024905e-06 0.001 1.024910e-06 0 1.024915e-06 0.001 1.024920e-06 0 1.024925e-06 0.001 1.024930e-06 0 1.024935e-06 0.001
+ 1.024940e-06 0 1.024945e-06 0.001 1.024950e-06 0 1.024955e-06 0.001 1.024960e-06 0 1.024965e-06 0.001 1.024970e-06 0 1.024975e-06 0.001
+ 1.024980e-06 0 1.024985e-06 0.001 1.024990e-06 0 1.024995e-06 0.001 1.025000e-06 0)
Rsteps steps 0 1k

.options method=trap
.control
set num_threads=1

* ACQUIRE
* no dead zone, so the ramp reference is not needed and each spacing gets a short run
alter Vacquire dc=1.8
set tag = acquire
foreach err 0 40 100 300 600 800 -40 -100 -300 -600 -800
  if $err < 0
    let tdref = (2000 - $err)*1e-12
    let tddiv = 2e-9
    let mag = -$err
    set side = _dn
  else
    let tdref = 2e-9
    let tddiv = (2000 + $err)*1e-12
    let mag = $err
    set side = _up
  end
  set tdr = "$&tdref"
  set tdd = "$&tddiv"
  set mg = "$&mag"
  alter @Vref[pulse] = [ 0 1.8 $tdr 100p 100p 4.9n 10n ]
  alter @Vdiv[pulse] = [ 0 1.8 $tdd 100p 100p 4.9n 10n ]
  tran 1p 37n 0 2p
* widths from the integral over the cycle of the edge at 22 ns
  meas tran up_area integ v(up) from=21.5n to=31.5n
  meas tran dn_area integ v(dn) from=21.5n to=31.5n
  meas tran up_raw_area integ v(xpfd.up_raw) from=21.5n to=31.5n
  meas tran dn_raw_area integ v(xpfd.dn_raw) from=21.5n to=31.5n
  meas tran charge integ i(Vtune) from=21.5n to=31.5n
  meas tran act_before find v(fll_act) at=31.5n
  meas tran act_cleared find v(fll_act) at=36.5n
  let up_ps = up_area/1.8e-12
  let dn_ps = dn_area/1.8e-12
  let up_raw_ps = up_raw_area/1.8e-12
  let dn_raw_ps = dn_raw_area/1.8e-12
  let charge_fc = charge*1e15
  let set = act_before gt 0.9
  let cleared = act_cleared lt 0.9
  set case = "$tag$side$mg"
  echo "up_ps_$case = $&up_ps"
  echo "dn_ps_$case = $&dn_ps"
  echo "up_raw_ps_$case = $&up_raw_ps"
  echo "dn_raw_ps_$case = $&dn_raw_ps"
  echo "charge_into_vtune_fc_$case = $&charge_fc"
  echo "fll_act_set_$case = $&set"
  echo "fll_act_cleared_$case = $&cleared"
  set up_$case = "$&up_ps"
  set dn_$case = "$&dn_ps"
end

* REALIGN
* div32 3 ns late in acquire, and realign high from 0.3 ns after the reference edge at 22 ns for
* one period. The UP pulse of that edge must end within the reset's delay of realign, and
* neither output may rise again while it is held, through the div32 edge at 25 ns and the
* reference edge at 32 ns.
alter @Vref[pulse] = [ 0 1.8 2n 100p 100p 4.9n 10n ]
alter @Vdiv[pulse] = [ 0 1.8 5n 100p 100p 4.9n 10n ]
alter @Vrealign[pulse] = [ 0 1.8 22.3n 20p 20p 10n 1 ]
tran 1p 37n 0 2p
meas tran up_area integ v(up) from=21.5n to=24n
meas tran held_area integ v(xpfd.up_raw) from=23n to=32.3n
meas tran held_dn_area integ v(xpfd.dn_raw) from=23n to=32.3n
let up_ps = up_area/1.8e-12
let held_ps = (held_area + held_dn_area)/1.8e-12
echo "realign_up_ps = $&up_ps"
echo "realign_held_raw_ps = $&held_ps"
alter @Vrealign[pulse] = [ 0 1.8 1 20p 20p 10n 1 ]

* TRACK
* The ramp reference is clocked by ref and settles within the first microsecond, so each
* spacing runs 1.04 us at a coarse step, with the breakpoints of Vsteps through the cycle of
* the edge at 1.022 us, which is measured.
alter Vacquire dc=0
set tag = track
foreach err 0 300 600 800 -300 -600 -800
  if $err < 0
    let tdref = (2000 - $err)*1e-12
    let tddiv = 2e-9
    let mag = -$err
    set side = _dn
  else
    let tdref = 2e-9
    let tddiv = (2000 + $err)*1e-12
    let mag = $err
    set side = _up
  end
  set tdr = "$&tdref"
  set tdd = "$&tddiv"
  set mg = "$&mag"
  alter @Vref[pulse] = [ 0 1.8 $tdr 100p 100p 4.9n 10n ]
  alter @Vdiv[pulse] = [ 0 1.8 $tdd 100p 100p 4.9n 10n ]
  tran 5p 1.037u 0 200p
* widths from the integral over the cycle of the edge at 1.022 us
  meas tran up_area integ v(up) from=1.0215u to=1.0315u
  meas tran dn_area integ v(dn) from=1.0215u to=1.0315u
  meas tran up_raw_area integ v(xpfd.up_raw) from=1.0215u to=1.0315u
  meas tran dn_raw_area integ v(xpfd.dn_raw) from=1.0215u to=1.0315u
  meas tran charge integ i(Vtune) from=1.0215u to=1.0315u
  meas tran act_before find v(fll_act) at=1.0315u
  meas tran act_cleared find v(fll_act) at=1.0365u
  let up_ps = up_area/1.8e-12
  let dn_ps = dn_area/1.8e-12
  let up_raw_ps = up_raw_area/1.8e-12
  let dn_raw_ps = dn_raw_area/1.8e-12
  let charge_fc = charge*1e15
  let set = act_before gt 0.9
  let cleared = act_cleared lt 0.9
  set case = "$tag$side$mg"
  echo "up_ps_$case = $&up_ps"
  echo "dn_ps_$case = $&dn_ps"
  echo "up_raw_ps_$case = $&up_raw_ps"
  echo "dn_raw_ps_$case = $&dn_raw_ps"
  echo "charge_into_vtune_fc_$case = $&charge_fc"
  echo "fll_act_set_$case = $&set"
  echo "fll_act_cleared_$case = $&cleared"
  set up_$case = "$&up_ps"
  set dn_$case = "$&dn_ps"
end

* DEAD ZONE
* error less the net output width, from the 300 ps cases in acquire and the 800 ps cases in track
let dead_zone = 300 - ($up_acquire_up300 - $dn_acquire_up300)
echo "dead_zone_acquire_up_ps = $&dead_zone"
let dead_zone = 300 - ($dn_acquire_dn300 - $up_acquire_dn300)
echo "dead_zone_acquire_dn_ps = $&dead_zone"
let dead_zone = 800 - ($up_track_up800 - $dn_track_up800)
echo "dead_zone_track_up_ps = $&dead_zone"
let dead_zone = 800 - ($dn_track_dn800 - $up_track_dn800)
echo "dead_zone_track_dn_ps = $&dead_zone"
let slope = ($up_track_up800 - $up_track_up600)/200
echo "track_slope_up = $&slope"
let slope = ($dn_track_dn800 - $dn_track_dn600)/200
echo "track_slope_dn = $&slope"
.endc
.end
