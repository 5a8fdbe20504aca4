* include loop
.include loop.sp
