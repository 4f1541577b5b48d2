# CMFB start-up error

The first switched-capacitor CMFB refreshed Cs through mid-rail transmission gates on CM1. The start-up bench left the output common mode 25 mV off VDD/2 at tt, 169 mV at ss_cold and 69 mV at ff_hot, 1 us after the supply ramp. Widening the refresh switches four times made tt worse (70 to 80 mV).

A transient with the capacitor voltages probed showed that the loop had not settled at any corner. Three things slowed it down:
- PBS had no decoupling, so each refresh shared the charge of both sense plates with the replica node instead of setting them to PBS.
- At ss_cold the VCM and PBS levels sit at 0.54 V, where a 1 um and 2 um gate is about 130 kohm. In the 0.6 ns refresh window it removed about 4 % of the error per window.
- VCM came from a 30 kohm divider, and the refresh pumped charge into it in proportion to the output error.

We added 2 pF on PBS and on VCM, and cut the VCM divider to 12 kohm halves. The refresh switches are now single NMOS devices driven by the bootstrapped dump gate GDO (about VCM + VDD), which is high in the same window as CM1. With that the loop settles from either rail within 0.5 us.

What remains is the charge that the control-side switches leave on CMC, which the loop turns into a fixed offset. Only the switches on the sense plates matter, because the share-plate charge returns through the low-impedance outputs. The sense-side refresh switches are 0.5 um, the control-side hold gates are half the size of the output-side ones, and Cs and Cc are 300 fF. The start-up error is now 10 to 14 mV at the three corners. Dummy switches on the sense plates, clocked by CM2 or by its complement, changed the ff_hot error by only 1 to 3 mV, so we left them out.
