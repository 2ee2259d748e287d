// Parameter file reader, included inside each block model.

string params_file;
integer params_fd;

task automatic params_open;
  if (!$value$plusargs("params=%s", params_file))
    $fatal(1, "%m: no +params=FILE given");
  params_fd = $fopen(params_file, "r");
  if (params_fd == 0)
    $fatal(1, "%m: cannot open %s", params_file);
endtask

// Comment and blank lines are skipped, and a line that is not NAME INDEX VALUE stops the run.
task automatic params_next(output bit ok, output string name, output integer index, output real value);
  string line;
  integer n;
  ok = 0;
  while (!ok && !$feof(params_fd)) begin
    line = "";
    n = $fgets(line, params_fd);
    if (n > 0 && line.substr(0, 0) != "#" && line != "\n") begin
      n = $sscanf(line, "%s %d %f", name, index, value);
      if (n != 3 || $isunknown(index))
        $fatal(1, "%m: garbled line in %s: %s", params_file, line);
      ok = 1;
    end
  end
  if (!ok)
    $fclose(params_fd);
endtask

task automatic params_missing(input string name, input integer index);
  $fatal(1, "%m: %s %0d missing from %s", name, index, params_file);
endtask
