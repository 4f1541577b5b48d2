* DIGRA function: calibration, a gain probe, then +FS +FS 0 -FS +FS 0 windows 25 % beyond full scale

.include function_run.inc
.end
