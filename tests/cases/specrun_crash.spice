* vref deck whose block is missing, so ngspice stops before the figure
vsupply vdd 0 {vdd}
xdut vdd vref 0 missing_block

.control
op
echo "idd_na = 0.5"
.endc

.end
