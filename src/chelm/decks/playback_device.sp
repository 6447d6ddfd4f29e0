
* $key
.subckt $name d g s b mult=1
.param fit_K=$K fit_VT=$VT fit_alpha=$alpha fit_lambda=$lambda fit_P=$P
.param fit_I0=$I0 fit_S=$S fit_dibl=$dibl fit_gamma=$gamma fit_vdd=$vdd
.param thermal=$thermal phi=$phi root_phi=$root_phi edge=$edge decade=$decade
.param drain_scale=$drain_scale
.param cgate=$cgate coverlap=$coverlap cdiff=$cdiff
bchannel d s i = $channel
cgate    g b {mult*cgate}
cgd      g d {mult*coverlap/2}
cgs      g s {mult*coverlap/2}
cdb      d b {mult*cdiff}
csb      s b {mult*cdiff}
.ends $name
