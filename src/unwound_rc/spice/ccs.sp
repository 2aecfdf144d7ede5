* $title
$models
.temp $temp
.param vdd=$vdd
.include "$netlist"
vvdd vdd 0 $vdd
vvss vss 0 0
$copies
.save $probes
.option noinit klu method=gear reltol=$reltol chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.control
set wr_singlescale
tran $step $stop 0 $step
wrdata $output $probes
quit
.endc
.end
