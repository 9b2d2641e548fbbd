* ----------------------------------------------------------------------------
* biquad.spice   Fleischer-Laker switched-capacitor biquad, two OTAs
* ----------------------------------------------------------------------------
* Integrator 1 takes IN (delay-free, inverting) and OUT (delayed,
* non-inverting); integrator 2 takes V1 (delay-free) and its own damping
* (delay-free). Both integrate in phase 2, so OUT is valid at the end of P2.

.subckt biquad in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda vss

* ============================================================================
* Integrators
* ============================================================================

xota1 vvg vg1 v1  ib1 on rsth vdda vss ota
xota2 vvg vg2 out ib2 on rsth vdda vss ota

* ============================================================================
* Capacitor arrays and switches
* ============================================================================

xnet in out v1 vg1 vg2 vsg vvg p1 p2 p1d p2d p1db p2db rst on rsth vdda vss network

* ============================================================================
* Wire-load estimates
* ============================================================================
* Nets between the OTAs and the network, whose routing is not drawn yet; the
* wiring inside each leaf comes from its extraction.

cw_vg1  vg1  vss 5f
cw_vg2  vg2  vss 5f
cw_v1   v1   vss 10f
cw_out  out  vss 10f
cw_rsth rsth vss 5f

.ends biquad
