.subckt digra VDD VSS INP INN HOLDAP HOLDAN HOLDBP HOLDBN CHIP BANK DUMP GATE RST_N IREF DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* CLOCKING
xclocking VDD VSS CHIP DUMP GATE BANK RST_N CAL PHP PHM TRKA TRKB CLRA CLRB DMP DMPB DMPO CM1 CM2 CALD CALDB SELA SELB CSH STB DUMPL GATEL RSTL clocking

* CHOPPER QUAD AND BANKS
xcore VDD VSS INP INN XP XN OUTP OUTN HOLDAP HOLDAN HOLDBP HOLDBN VCMI CALD GQ1 GQ2 GQ3 GQ4 GAP GAN GBP GBN GCAP GCAN GCBP GCBN core
xbootq1 VDD VSS PHP VDD INP GQ1 bootstrap size=4
xbootq2 VDD VSS PHP VDD INN GQ2 bootstrap size=4
xbootq3 VDD VSS PHM VDD INP GQ3 bootstrap size=4
xbootq4 VDD VSS PHM VDD INN GQ4 bootstrap size=4
xbootap VDD VSS TRKA VDD OUTP GAP bootstrap size=2.25
xbootan VDD VSS TRKA VDD OUTN GAN bootstrap size=2.25
xbootbp VDD VSS TRKB VDD OUTP GBP bootstrap size=2.25
xbootbn VDD VSS TRKB VDD OUTN GBN bootstrap size=2.25
* Each half of a clear switch takes its bootstrap charge from one output, so neither bank plate gives any and the
* charge is common mode whatever the outputs hold when the clear starts.
xbootcap VDD VSS CLRA VDD OUTP GCAP bootstrap size=2
xbootcan VDD VSS CLRA VDD OUTN GCAN bootstrap size=2
xbootcbp VDD VSS CLRB VDD OUTP GCBP bootstrap size=2
xbootcbn VDD VSS CLRB VDD OUTN GCBN bootstrap size=2

* INTEGRATOR
xintegrator VDD VSS XP XN SP SN OUTP OUTN DMP DMPB GDO GDON CM1 CM2 VCM PBT PBS PBC NBC NBS integrator
* The output dump switch is split in two halves whose bootstraps take their charge from opposite outputs, so the
* charge each returns at turn-off, after the summing nodes are released, is common mode.
xbootdump VDD VSS DMPO VDD OUTP GDO bootstrap size=2.5
xbootdumpn VDD VSS DMPO VDD OUTN GDON bootstrap size=2.5

* TRIM
xdac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 GATE CALD SP SN IDAC dac
xcomparator VDD VSS HOLDAP HOLDAN HOLDBP HOLDBN SELA SELB CSH STB DEC READY comparator
xlogic VDD VSS READY DEC RSTL DUMPL GATEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL DONE trim_logic

* BIAS
xbias VDD VSS IREF VCM VCMI IDAC PBT PBS PBC NBC NBS INP INN bias


* ESTIMATED WIRE LOADS
CWQ1 GQ1 VSS 5f
CWQ2 GQ2 VSS 5f
CWQ3 GQ3 VSS 5f
CWQ4 GQ4 VSS 5f
CWAP GAP VSS 5f
CWAN GAN VSS 5f
CWBP GBP VSS 5f
CWBN GBN VSS 5f
CWCAP GCAP VSS 5f
CWCAN GCAN VSS 5f
CWCBP GCBP VSS 5f
CWCBN GCBN VSS 5f
CWDO GDO VSS 5f
CWDON GDON VSS 5f
CWINP INP VSS 10f $ pad to the quad and two bootstraps
CWINN INN VSS 10f $ as CWINP
.ends digra
