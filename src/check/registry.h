#pragma once

#include "characterise/flow.h"

#include <map>
#include <ostream>
#include <string>

namespace unceff {

// An own check on a finished build. It prints its figures on out and returns the exit status: 0 on a pass, 1 on a
// miss or when it cannot run, with the reason on error.
using CheckFunction = int (*)(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

struct OwnCheck {
  CheckFunction function;
  bool simulates; // runs ngspice, in process or as ngspice -b
};

// Every check by the name `unceff check` takes.
const std::map<std::string, OwnCheck> &ownChecks();

} // namespace unceff
