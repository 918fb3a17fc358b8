#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/header.h"
#include "support.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string limitCase =
    std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/liberty/limit_1v5/handmade__tt_025C_1v80.lib";

// The 1.5 ns header with its default_max_transition line replaced, in a scratch file named like the case.
struct Variant {
  fs::path folder;
  std::string path;
  explicit Variant(const std::string &replacement) {
    folder = fs::temp_directory_path() / ("unceff_slew_axis_" + std::to_string(getpid()));
    fs::create_directories(folder);
    path = (folder / "handmade__tt_025C_1v80.lib").string();
    std::string text = std::regex_replace(readFile(limitCase), std::regex("    default_max_transition : [^;]*;\n"),
                                          replacement);
    writeFileAtomic(path, text);
  }
  ~Variant() { fs::remove_all(folder); }
};

} // namespace

TEST(SlewAxis, EndsExactlyAtTheHeaderLimit) {
  Corner corner = readHeader(limitCase);
  GridSettings settings;
  std::vector<double> slews = baseSlewAxis(settings, corner);
  ASSERT_EQ(slews.size(), 7u);
  EXPECT_EQ(slews.front(), 10e-12);
  EXPECT_EQ(slews.back(), corner.defaultMaxTransition);
  EXPECT_NEAR(slews.back(), 1.5e-9, 1e-21);

  // and the committed file says 1500 ps
  CellGrid grid;
  grid.cell = "handmade_stub";
  grid.corner = "tt_025C_1v80";
  grid.slews = slews;
  grid.loads["Y"] = {0.5e-15, 5e-15};
  Variant scratch("    default_max_transition : 1.5;\n");
  std::string index = (scratch.folder / "tt_025C_1v80" / "handmade_stub.toml").string();
  writeGrid(index, grid, "test");
  EXPECT_NE(readFile(index).find(", 1500]"), std::string::npos) << readFile(index);
  requireSlewAxisEnd(readGrid(index), corner, index);
}

TEST(SlewAxis, MissingLimitFailsNamingFileAndAttribute) {
  Variant missing("");
  std::string reason = errorOf([&] { readHeader(missing.path); });
  EXPECT_NE(reason.find(missing.path), std::string::npos) << reason;
  EXPECT_NE(reason.find("default_max_transition"), std::string::npos) << reason;
}

TEST(SlewAxis, LimitAtOrBelowZeroFails) {
  for (const char *value : {"0", "0.0", "-1.5"}) {
    Variant bad(std::string("    default_max_transition : ") + value + ";\n");
    std::string reason = errorOf([&] { readHeader(bad.path); });
    EXPECT_NE(reason.find("default_max_transition"), std::string::npos) << value << ": " << reason;
    EXPECT_NE(reason.find(bad.path), std::string::npos) << value << ": " << reason;
  }
}

TEST(SlewAxis, LimitNotAboveTheFirstSlewFails) {
  Corner corner = readHeader(limitCase);
  GridSettings settings;
  corner.defaultMaxTransition = settings.slewMin;
  EXPECT_NE(errorOf([&] { baseSlewAxis(settings, corner); }).find("is not above the first slew"), std::string::npos);
}

TEST(SlewAxis, IndexOfAnotherLimitIsRefused) {
  Corner corner = readHeader(limitCase);
  CellGrid grid;
  grid.slews = {10e-12, 100e-12, 5e-9};
  std::string reason = errorOf([&] { requireSlewAxisEnd(grid, corner, "grids/x.toml"); });
  EXPECT_NE(reason.find("grids/x.toml"), std::string::npos) << reason;
  EXPECT_NE(reason.find("1500 ps"), std::string::npos) << reason;

  // just inside and just past the match on either side
  for (double share : {0.5e-9, -0.5e-9}) {
    grid.slews.back() = corner.defaultMaxTransition * (1 + share);
    EXPECT_EQ(errorOf([&] { requireSlewAxisEnd(grid, corner, "x"); }), "") << share;
  }
  for (double share : {2e-9, -2e-9}) {
    grid.slews.back() = corner.defaultMaxTransition * (1 + share);
    EXPECT_NE(errorOf([&] { requireSlewAxisEnd(grid, corner, "x"); }), "") << share;
  }
}
