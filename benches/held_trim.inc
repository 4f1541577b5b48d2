* TRIM LOGIC HELD AFTER CALIBRATION
* In place of the trim search, the outputs stand at their levels after a calibration: CAL low, DONE high and the
* trim code held_code, from bench sources.
.subckt trim_logic VDD VSS READY DEC RSTL DUMPL GATEL T0 T1 T2 T3 T4 T5 CAL DONE
bt0 T0 VSS v={(floor(held_code/1) - 2*floor(held_code/2))*vdd}
bt1 T1 VSS v={(floor(held_code/2) - 2*floor(held_code/4))*vdd}
bt2 T2 VSS v={(floor(held_code/4) - 2*floor(held_code/8))*vdd}
bt3 T3 VSS v={(floor(held_code/8) - 2*floor(held_code/16))*vdd}
bt4 T4 VSS v={(floor(held_code/16) - 2*floor(held_code/32))*vdd}
bt5 T5 VSS v={(floor(held_code/32) - 2*floor(held_code/64))*vdd}
bcal CAL VSS v=0
bdone DONE VSS v={vdd}
.ends
