package wattkin_checks;

  // an all-ones exponent is inf or NaN
  function automatic bit finite(real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  // $isunknown on a concatenation misreads known bits in Icarus 13, so each flag is tested alone
  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

endpackage
