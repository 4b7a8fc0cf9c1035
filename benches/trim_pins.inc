* trim pins from the parameter code, each tied through 10 kohm to a rail
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
rt3h vdd trim3 {10k+1e12*(1-b3)}
rt3l trim3 0 {10k+1e12*b3}
rt2h vdd trim2 {10k+1e12*(1-b2)}
rt2l trim2 0 {10k+1e12*b2}
rt1h vdd trim1 {10k+1e12*(1-b1)}
rt1l trim1 0 {10k+1e12*b1}
rt0h vdd trim0 {10k+1e12*(1-b0)}
rt0l trim0 0 {10k+1e12*b0}

* coarse trim pins from the parameter coarse, default 1000
.param coarse=8
.param cb3={floor(coarse/8)} cb2={floor(coarse/4)-2*floor(coarse/8)} cb1={floor(coarse/2)-2*floor(coarse/4)} cb0={coarse-2*floor(coarse/2)}
rc3h vdd ctrim3 {10k+1e12*(1-cb3)}
rc3l ctrim3 0 {10k+1e12*cb3}
rc2h vdd ctrim2 {10k+1e12*(1-cb2)}
rc2l ctrim2 0 {10k+1e12*cb2}
rc1h vdd ctrim1 {10k+1e12*(1-cb1)}
rc1l ctrim1 0 {10k+1e12*cb1}
rc0h vdd ctrim0 {10k+1e12*(1-cb0)}
rc0l ctrim0 0 {10k+1e12*cb0}
