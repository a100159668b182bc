* Bench of the well script's test layout
vddmeter supply vdd 0
xdut vdd vref vss wells_case
vssmeter vss 0 0
