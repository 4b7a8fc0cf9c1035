module flaro_arm (
  input real vdd,
  input real tau,
  input real leak,
  input real start,
  input real ratio
);
  timeunit 1s;
  timeprecision 1fs;

  // reference role: the shared level of the pair
  function automatic real shared();
    return ratio * vdd;
  endfunction

  // decay role: the node is vdd until start, then leak + (vdd - leak) * exp(-(t - start)/tau);
  // time from the release until it reaches v
  function automatic real reaches(real v);
    real t;
    if (v >= vdd) return 0.0;
    if (v <= leak) return flaro_params::NEVER;
    t = start + tau * $ln((vdd - leak) / (v - leak));
    return t > 0.0 ? t : 0.0;
  endfunction
endmodule
