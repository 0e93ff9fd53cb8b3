* Begonia-Zero model: averaged current-mode buck closed by the compensator
.param vin=5 vout=1.8 lout=1u cout=10u rload=1.8
.param ri=0.5 vramp=0.5 voff=1.0
.param cz=20p cp=2p ref=0.6

* POWER STAGE, AVERAGED
* The PWM comparator sets the duty from comp less the sensed inductor current.
bduty duty 0 v = max(0, min(1, (v(comp) - voff - ri * i(vsense)) / vramp))
bsw sw 0 v = vin * v(duty)
l1 sw lx {lout}
vsense lx out 0
c1 out 0 {cout}
rl out 0 {rload}

* FEEDBACK
* 200k over 100k puts the 1.8 V output at the 0.6 V reference. The loop is
* broken for AC between the divider and fb, and stays closed at DC.
rtop out fbd 200k
rbot fbd 0 100k
vbreak fbd fb dc 0 ac 1

* COMPENSATOR
* vzero reads the resistor's current.
vref ref 0 {ref}
namp ref fb comp ampmodel
cpole comp 0 {cp}
cz comp zero {cz}
vzero zero zeroin 0
nr zeroin zref resistormodel code=1
nzref zref zrefmodel
