# A grid file whose braces do not close
set grid {
    kit ihp-sg13g2
    template ../../../char/mos.sp
    corners {tt
