// ----------------------------------------------------------------------------
// measure.sv  figures of the scenario bench
// ----------------------------------------------------------------------------

package model_measure;

  // the worse of the two directions of a relock
  function automatic real worse(input real first_us, input real second_us);
    return first_us > second_us ? first_us : second_us;
  endfunction

  // from a request at start_ns to an event at end_ns
  function automatic real elapsed_us(input real start_ns, input real end_ns);
    return (end_ns - start_ns) / 1000.0;
  endfunction

endpackage
