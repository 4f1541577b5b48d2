* DIGRA trim with an 8 ns RST_N pulse from chip 18 of window 4, in the middle of the search (make trim-cases)
* The pulse restarts the search, which leaves reset again at chip 16 of window 5, so DONE comes in window 11 and
* the carrier stays on until then.

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=479n
.include trim_run.inc
.param t_pulse={t0+4*window+18n} t_pulse_width=8n carrier_off=11
.end
