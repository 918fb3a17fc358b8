#pragma once

#include <string>

namespace unceff {

struct RouteFiles {
  std::string verilog, placement, spef, def, log, prelude;
};

// Places, routes and extracts one path with tcl/route.tcl under `root`. Writes the prelude and runs `openroad -exit
// -no_init -no_splash PRELUDE`, its output to log. A missing openroad, a non-zero exit, an [ERROR line in the log,
// or a missing or empty SPEF or DEF afterwards is an Error naming the log. The SPEF and DEF are written under
// temporary names and renamed only when the run passes, and a DRC report of a run that left violations is kept
// as DEF.drc.
void routePath(const std::string &root, const std::string &platform, int iterations, const RouteFiles &files);

} // namespace unceff
