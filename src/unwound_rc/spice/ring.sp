* $title
$header
vvdd vdd 0 {vdd}
vvss vss 0 0
$circuit
.ic $initial
.option noinit klu method=gear reltol=$reltol chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.control
set wr_singlescale
tran $tmax $stop 0 $tmax
wrdata $output $probes
quit
.endc
.end
