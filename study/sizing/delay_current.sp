* cgdfxtn_1 delay nfet saturation current for the pulse-width hand estimate
.include @MODELS@
.param vdd=@VDD@
.temp @TEMP@

Vgate gate 0 {vdd}
Vdrain drain 0 {vdd}
Xlong drain gate 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=@LDELAY@

.control
dc Vdrain @VDD@ @HALF@ -0.05
let current_ua = mean(-i(vdrain)) * 1e6
echo "row current_ua=$&current_ua"
.endc
.end
