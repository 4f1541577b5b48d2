* DIGRA trim with RST_N released release_ns after the DUMP edge of window 1 (make trim-cases, --at release_ns=...)
* Released after that edge, the search leaves reset one window later than in trim.sp and DONE comes in window 8; a
* release close to the edge may still be caught by it. The carrier goes off with window 8 either way, so the two
* windows after DONE's window are at zero input.

.lib cornerMOSlv.lib mos_tt_mismatch
.csparam t_stop=383n
.include trim_run.inc
.param t_release={t0+window+release_ns*1n}
.end
