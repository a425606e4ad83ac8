probe
.param vin=0.75
V1 a 0 {vdd}
R1 a 0 1k
.control
tran 1n 10n
let x = 1
echo "pedestal_lsb = $&x"
.endc
.end
