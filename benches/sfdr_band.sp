* DIGRA SFDR across the band: the sfdr test at the tone that tone_index selects, each tone with its own pattern

* The trim logic is held at its levels after calibration, which the function and trim benches show, so the record
* starts as soon as the carrier has settled.
.param t_release=1n t_carrier_on=12n t_ramp=0 held_code=32
.include channel.inc

* SOLVER
* trtol 20 cuts the CPU time by a third. Against reltol 1e-4 it moves the carrier by 1.4 % and every harmonic bin by
* 62 uV or less (-75 dBc), about as much as reltol 1e-3 alone.
.option trtol=20

.include held_trim.inc
.include stimuli/band.inc
.include carrier.inc
.include sfdr_record.inc
.end
