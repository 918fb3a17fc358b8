#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <gtest/gtest.h>
#include <map>
#include <regex>
#include <vector>

namespace fs = std::filesystem;
using namespace unceff;
using namespace unceff::test;

namespace {

const std::string source = UNCEFF_SOURCE_DIR;
const std::string corner = "tt_025C_1v80";
const std::string cell = "sky130_fd_sc_hd__inv_1";

struct TemporaryFolder {
  fs::path path;

  explicit TemporaryFolder(const std::string &stem) {
    std::string pattern = (fs::temp_directory_path() / (stem + "XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
      throw Error("cannot make a temporary folder from " + pattern);
    path = pattern;
  }

  ~TemporaryFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

struct Outcome {
  int status = -1;
  std::string output;
};

// `unceff run` of inv_1 at one corner on the committed index with one worker. It runs in the temporary folder, so
// nothing lands in the source tree.
Outcome runInverter(const fs::path &build) {
  const char *binary = std::getenv("UNCEFF_BINARY");
  if (!binary || !*binary)
    throw Error("UNCEFF_BINARY is not set, and ctest sets it to the unceff binary");
  fs::path log = build.string() + ".log";
  std::string command = "cd " + shellQuoted(build.parent_path().string()) + " && " + shellQuoted(binary) +
                        " run --root " + shellQuoted(source) + " --cell inv_1 --corner " + corner +
                        " --jobs 1 --build " + shellQuoted(build.string()) + " > " + shellQuoted(log.string()) +
                        " 2>&1 < /dev/null";
  Outcome outcome;
  outcome.status = std::system(command.c_str());
  outcome.output = readFile(log.string());
  return outcome;
}

// The files that two runs must write alike, relative to the build folder
std::vector<std::string> compared() {
  BuildPaths paths = buildPaths("", "sky130_fd_sc_hd", corner);
  return {paths.extract() + "/" + cell + ".spice", paths.cell(cell) + "/points.csv",
          paths.cell(cell) + "/figures.csv", paths.liberty(corner)};
}

std::map<std::string, std::string> filesOf(const fs::path &build) {
  std::map<std::string, std::string> texts;
  for (const std::string &name : compared())
    texts[name] = readFile(build.string() + name);
  return texts;
}

// The first line where two texts part, for a short failure message
std::string firstDifference(const std::string &one, const std::string &other) {
  std::vector<std::string> left = split(one, '\n'), right = split(other, '\n');
  for (size_t k = 0; k < std::max(left.size(), right.size()); ++k) {
    std::string a = k < left.size() ? left[k] : "(end)", b = k < right.size() ? right[k] : "(end)";
    if (a != b)
      return "line " + std::to_string(k + 1) + ":\n  " + a + "\n  " + b;
  }
  return "no line differs";
}

size_t matches(const std::string &text, const std::string &pattern) {
  std::regex expression(pattern, std::regex::multiline);
  return size_t(std::distance(std::sregex_iterator(text.begin(), text.end(), expression), std::sregex_iterator()));
}

} // namespace

// One fresh run, its repeat on the same build and a second fresh run. The repeat must simulate nothing, and every
// run must leave the same points, figures and Liberty.
TEST(Rerun, InverterReusesEveryRecordAndRepeatsItsFiles) {
  TemporaryFolder folder("unceff_rerun_");
  fs::path first = folder.path / "first", second = folder.path / "second";

  Outcome fresh = runInverter(first);
  ASSERT_EQ(fresh.status, 0) << fresh.output;
  std::map<std::string, std::string> expected = filesOf(first);

  Outcome repeat = runInverter(first);
  ASSERT_EQ(repeat.status, 0) << repeat.output;
  // every worker that runForked starts prints "[k/n] name: verdict"
  EXPECT_EQ(matches(repeat.output, R"(^\[\d+/\d+\] )"), 0u) << repeat.output;
  EXPECT_EQ(count(repeat.output, "function " + corner + " " + cell + ": complete record, reused"), 1u)
      << repeat.output;
  std::smatch jobs, unseen;
  ASSERT_TRUE(std::regex_search(repeat.output, jobs, std::regex(R"(characterise: (\d+) jobs)"))) << repeat.output;
  ASSERT_TRUE(std::regex_search(repeat.output, unseen, std::regex(R"(unseen: \d+ points in (\d+) jobs)")))
      << repeat.output;
  size_t planned = std::stoul(jobs[1]) + std::stoul(unseen[1]);
  EXPECT_GT(planned, 0u);
  EXPECT_EQ(count(repeat.output, ": complete record, reused"), planned + 1) << repeat.output;
  for (const auto &[name, text] : filesOf(first))
    EXPECT_TRUE(text == expected.at(name)) << name << " changed on the repeat, "
                                           << firstDifference(expected.at(name), text);

  Outcome other = runInverter(second);
  ASSERT_EQ(other.status, 0) << other.output;
  for (const auto &[name, text] : filesOf(second))
    EXPECT_TRUE(text == expected.at(name)) << name << " differs between two fresh runs, "
                                           << firstDifference(expected.at(name), text);
}
