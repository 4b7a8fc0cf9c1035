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
