* Begonia-Zero compensator: bias, pin inputs, core, error amplifier, zero_ref, clamp and Cz
.subckt compensator vdd vss ref fb comp code0 code1 code2 code3
xbias vdd vss iref ibias izref iclamp ilogic bias
xamp vdd vss ref fb comp ibias error_amp
xpins vdd vss ilogic code0 code1 code2 code3 bit0 bit1 bit2 bit3 pin_input
xcore vdd vss iref bit0 bit1 bit2 bit3 zero zref core
xzref vdd vss izref zref zref zero_ref
xclamp vdd vss iclamp zref zero clamp

* CZ, 20 PF
* Four equal plates of 57.7 um square at 1.5 fF/um2. The top plate is on zero,
* so the bottom plate's substrate capacitance loads comp, which the amplifier
* drives, and not the resistor's terminal.
xcz1 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz2 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz3 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz4 zero comp cap_cmim w=57.7u l=57.7u m=1

* WIRE LOADS
xwcomp comp vss cparasitic c=25f
xwzero zero vss cparasitic c=40f
xwzref zref vss cparasitic c=40f
.ends compensator
