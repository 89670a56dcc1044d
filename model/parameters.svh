// every block takes its figures from the command line (+name=value), so one compiled model
// serves every corner; a missing figure stops the run
`define REQUIRED(name, value) \
  if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model: +%s=... is missing", name)
