* ciwirefit pad characterisation: PAD to IN of sky130_fd_io__top_gpiov2's input block at $corner
* Each transient moves PAD once from the DC state before it; the PAD source and IN's load are stepped
* with alter, so this deck writes no raw file.
$includes
.option $options
$supplies
Vpad pad 0 PWL(0 0 1n 0)
$instance
Cload in 0 1e-15
.control
set noaskquit
$steps
quit
.endc
.end
