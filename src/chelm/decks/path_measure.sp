meas tran ${index}_delay trig v($input) val=$input_mid $input_edge=1 targ v($output) val=$output_mid $output_edge=1
meas tran ${index}_slew trig v($output) val=$first $output_edge=1 targ v($output) val=$last $output_edge=1
meas tran ${index}_end find v($output) at=$at
