* Begonia-Zero compensator: bias, core, error amplifier and Cz
.subckt compensator vdd vss ref fb comp zgnd code0 code1 code2 code3
xbias vdd vss iref ibias bias
xcore vdd vss iref code0 code1 code2 code3 comp zero core
xamp vdd vss ref fb comp ibias error_amp

* CZ, 20 PF
* Four equal plates of 57.7 um square at 1.5 fF/um2. The top plate is on zero,
* so the bottom plate's substrate capacitance sits on zgnd.
xcz1 zero zgnd cap_cmim w=57.7u l=57.7u m=1
xcz2 zero zgnd cap_cmim w=57.7u l=57.7u m=1
xcz3 zero zgnd cap_cmim w=57.7u l=57.7u m=1
xcz4 zero zgnd cap_cmim w=57.7u l=57.7u m=1

* WIRE LOADS
xwcomp comp vss cparasitic c=25f
xwzero zero vss cparasitic c=40f
.ends compensator
