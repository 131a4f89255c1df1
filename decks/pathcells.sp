* ciwirefit path-cell characterisation: $cell at $corner
* One DC point per input vector for leakage, then one transient per edge of the related pin from
* the DC state before it. Sources and the load are stepped with alter, so this deck writes no raw
* file.
.include $header
.include $netlist
.option $options
Vsupply vpwr 0 $vdd
$sources
$instance
Cload $output 0 1e-15
.control
set noaskquit
$steps
quit
.endc
.end
