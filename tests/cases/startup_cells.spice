* ------------------------------------------------------------------------------------------------
* startup_cells.spice: leaf cells of the planted start-up runs, schematics
* ------------------------------------------------------------------------------------------------
* the run folder's .spiceinit puts the project's root on the source path
.include cells/ota.sp
.include cells/cmfb.sp
.include cells/dac.sp
.include cells/vbbuf.sp
.include cells/bias.sp
.include cells/tune.sp
