#include "net/route.h"
#include "common/error.h"
#include "common/text.h"

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>
#include <utility>
#include <vector>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// A Tcl word in double quotes
std::string tclQuoted(const std::string &text) {
  std::string result = "\"";
  for (char c : text) {
    if (c == '\\' || c == '"' || c == '$' || c == '[' || c == ']')
      result += '\\';
    result += c;
  }
  return result + "\"";
}

// The first line that tells why openroad failed: a Tcl error or an [ERROR message.
std::string failureLine(const std::string &log) {
  std::string text;
  try {
    text = readFile(log);
  } catch (const Error &) {
    return "";
  }
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (line.find("[ERROR") != std::string::npos || startsWith(line, "Error:"))
      return trim(line);
  return "";
}

bool hasContent(const std::string &path) {
  std::error_code error;
  return fs::is_regular_file(path, error) && fs::file_size(path, error) > 0 && !error;
}

struct Temporaries {
  std::vector<std::string> paths;
  ~Temporaries() {
    for (const std::string &path : paths) {
      std::error_code error;
      fs::remove(path, error);
    }
  }
};

} // namespace

void routePath(const std::string &root, const std::string &platform, int iterations, const RouteFiles &files) {
  std::string folder = expandVariables(platform);
  if (!fs::is_directory(folder))
    throw Error("route: platform folder " + folder + " (" + platform + ") does not exist");
  std::string script = root + "/tcl/route.tcl";
  if (!fs::is_regular_file(script))
    throw Error("route: no OpenROAD script at " + script);
  if (iterations < 1)
    throw Error("route: the detailed router needs at least one iteration, not " + std::to_string(iterations));
  for (const std::string &input : {files.verilog, files.placement})
    if (!fs::is_regular_file(input))
      throw Error("route: cannot read " + input);

  // Outputs under temporary names
  std::string suffix = ".part" + std::to_string(getpid());
  Temporaries temporaries;
  std::string spef = files.spef + suffix, def = files.def + suffix, drc = files.def + ".drc";
  temporaries.paths = {spef, def};
  for (const std::string &output : {files.spef, files.def, files.log, files.prelude})
    if (fs::path(output).has_parent_path())
      fs::create_directories(fs::path(output).parent_path());
  std::error_code ignored;
  fs::remove(drc, ignored);

  std::ostringstream prelude;
  prelude << "# unceff route prelude for " << files.placement << "\n";
  for (const auto &[name, value] : std::vector<std::pair<std::string, std::string>>{
           {"platform", folder},
           {"verilog", files.verilog},
           {"placement", files.placement},
           {"spef", spef},
           {"def", def},
           {"drc", drc},
           {"iterations", std::to_string(iterations)}})
    prelude << "set ::route(" << name << ") " << tclQuoted(value) << "\n";
  prelude << "source " << tclQuoted(script) << "\n";
  writeFileAtomic(files.prelude, prelude.str());

  fs::remove(files.log, ignored);
  int status = std::system(("openroad -exit -no_init -no_splash " + shellQuoted(files.prelude) + " > " +
                            shellQuoted(files.log) + " 2>&1 < /dev/null").c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) == 127)
    throw Error("route: openroad did not run (is it on the PATH?), see " + files.log);
  std::string reason = failureLine(files.log);
  if (WEXITSTATUS(status) != 0)
    throw Error("route: openroad exited with " + std::to_string(WEXITSTATUS(status)) +
                (reason.empty() ? "" : " (" + reason + ")") + ", see " + files.log);
  if (!reason.empty())
    throw Error("route: openroad reported " + reason + ", see " + files.log);
  for (const std::string &output : {spef, def})
    if (!hasContent(output))
      throw Error("route: openroad wrote no " + output + ", see " + files.log);

  fs::rename(spef, files.spef);
  fs::rename(def, files.def);
}

} // namespace unceff
