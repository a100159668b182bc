* vref supply deck that prints no figure
vsupply vdd 0 {vdd}
rload vdd 0 1meg

.control
op
.endc

.end
