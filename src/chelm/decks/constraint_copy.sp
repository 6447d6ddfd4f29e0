* copy $index
vd$index d$index 0 pwl(0 {d_start} {d${index}_a} {d_start} {d${index}_b} {d_end})
ve$index e$index 0 pwl(0 {e_start} {e${index}_a} {e_start} {e${index}_b} {e${index}_m} {e${index}_c} {e${index}_m} {e${index}_d} {e_end})
x$index $ports $cell
cq$index q$index 0 {load}
bg$index g$index 0 v = v(q$index) + ({far} - v(q$index)) * v(jump)
$presets
