#pragma once

#include <cstdint>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace unceff {

struct Kit {
  std::string name;
  std::string library;       // sky130_fd_sc_hd
  std::string libertyFolder; // the kit's Liberty files, LIBRARY__CORNER.lib
  std::string layouts;       // .mag folder
  std::string magicrc;
  std::string models; // model library for .lib
  std::map<std::string, std::string> sections;
  std::vector<std::string> spiceInit;
  std::string power = "VPWR", ground = "VGND"; // metered supply ports

  std::string libertyPath(const std::string &corner) const;
  std::string cellName(const std::string &shortName) const;
  // Model section for a corner name such as ss_n40C_1v28.
  std::string section(const std::string &corner) const;
};

struct GridSettings {
  int slews = 7;
  double slewMin = 10e-12; // the slew axis ends at the corner's default_max_transition
  int loads = 7;
  double loadMin = 0.5e-15;
  int bisectionSteps = 12;
  int maxPoints = 13;
};

struct EngineSettings {
  int steps = 2000;
  int windowDoublings = 5;
};

// The off-grid gate: points drawn a series, and how far a drawn point keeps from an index or midpoint line, as a
// share of its interval.
struct UnseenSettings {
  int points = 10;
  double clearance = 0.1;
};

// What drives the timed input of every bench: "ramp", or "driver" with the shape file (config/edge.toml)
struct EdgeSettings {
  std::string kind = "ramp";
  std::string shape; // absolute path, driver only
};

struct Config {
  std::string path;
  std::string root; // the project root, which holds spice/, tcl/ and config/
  Kit kit;
  std::vector<std::string> corners; // "lowest" or a corner name
  std::vector<std::string> cells;
  uint64_t seed = 0;
  GridSettings grid;
  EngineSettings engine;
  UnseenSettings unseen;
  EdgeSettings edge;
  // cells characterised and checked but not written into the libraries, by full name, with the reason
  std::map<std::string, std::string> leaveOut;
};

// Parses a TOML file; a missing file or a syntax error is an Error naming the file and line.
toml::table readTomlFile(const std::string &path);

// Numbers of a TOML file, where names the file and key. A count must be a TOML integer from least to most, and a
// real number an integer or a finite float. Anything else is an Error naming where and what was found.
int64_t countOf(const toml::node &node, const std::string &where, int64_t least = 0,
                int64_t most = std::numeric_limits<int64_t>::max());
double realOf(const toml::node &node, const std::string &where);
// "the string \"500\"", "the float 7.9", "a table"
std::string describeValue(const toml::node &node);

// The project root: the given folder, or the current one when none is given, as an absolute path. A folder that
// does not hold spice/, tcl/ and config/ is an Error naming it and what it lacks.
std::string projectRoot(const std::string &given);

// Reads config/unceff.toml of the project at root; kitName overrides the file's kit when not empty.
Config loadConfig(const std::string &path, const std::string &root, const std::string &kitName = "");

// Where each stage of one library and corner writes.
struct BuildPaths {
  std::string root; // build/LIBRARY/CORNER
  std::string extract() const { return root + "/extract"; }
  std::string cornerJson() const { return root + "/corner.json"; }
  std::string cell(const std::string &cell) const { return root + "/" + cell; }
  std::string liberty(const std::string &corner) const { return root + "/lib/unceff_" + corner + ".lib"; }
  std::string arcTables(const std::string &corner) const { return root + "/lib/cin_cp_" + corner + ".csv"; }
  std::string jobs() const { return root + "/jobs"; }
};

BuildPaths buildPaths(const std::string &buildFolder, const std::string &library, const std::string &corner);

} // namespace unceff
