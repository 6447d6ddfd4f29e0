meas tran ${index}_charge_${port} integ i($source) from=$begin to=$end
meas tran ${index}_leak_begin_${port} find i($source) at=$begin
