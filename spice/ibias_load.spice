* ibias feeds the error amplifier only, so benches that measure the resistor
* load it with a copy of the amplifier's input branch (XR1, XMD_0 and XMD_1 of
* error_amp), which sets the bias output at the same voltage. The amplifier's
* own loops add nothing to R and cost the solver about a quarter of its
* operating-point iterations.
.subckt ibias_load ibias vss
xr ibias nbias vss rppd w=0.5e-6 l=32e-6 m=1 b=4
xd nbias nbias vss vss sg13_hv_nmos w=10u l=2u m=2
.ends ibias_load
