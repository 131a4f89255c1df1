* ciwirefit $kind timing: $driver at $corner into $pins
* Every load pin's path, in up to four copies, shares one input ramp: dense net, two-Pi model,
* lumped C and no wire.
* The lines are stepped with alter, so this deck writes no raw file.
.include $header
.include $cells
$subcircuits
Vsupply vpwr 0 $vdd
Vio vio 0 $vddio
Vin in 0 PWL(0 0 1n 0)
$instances
.control
set noaskquit
set num_threads=1
$steps
quit
.endc
.end
