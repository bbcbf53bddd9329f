// Run-time real parameters

package plusargs;

  // Read +name=value, and stop the run where it is missing
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "qmod model: +%s is missing", name);
    return value;
  endfunction

endpackage
