* $title
$subcircuit
* full RC net
$elements
vfull full_source 0 pwl($pwl)
rfull full_source $driver_node $resistance
* modal form behind the same driver
vreduced reduced_source 0 pwl($pwl)
rreduced reduced_source q0 $resistance
xreduced $reduced_pins $subcircuit_name
.option reltol=1e-6 abstol=1e-12 vntol=1e-9
.control
set wr_singlescale
tran $step $stop 0 $tmax uic
wrdata $output $probes
quit
.endc
.end
