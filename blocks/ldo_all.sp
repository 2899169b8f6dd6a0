* every block of the macro, for benches run by hand
.include ldo_erramp.sp
.include ldo_comp.sp
.include ldo_slew.sp
.include ldo_divider.sp
.include ldo_core.sp
.include ldo_ccap.sp
.include ldo_senscap.sp
.include ldo_fbcap.sp
.include ldo_pass.sp
.include ldo_bias.sp
.include ldo_psrcap.sp
.include ldo_cout.sp
.include ldo_drive.sp
.include ldo_output.sp
.include ldo_reg.sp
.include ldo.sp
