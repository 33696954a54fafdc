"""trace-pi: ASAP7 cell characterisation from nominal supply down to where cells stop switching."""
