* The model bench includes lna_top.sp beside signoff's own netlists of these three cells.
.include lna_core.sp
.include buffer.sp
.include test_path.sp
.include lna_top.sp
