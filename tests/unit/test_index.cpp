#include "common/error.h"
#include "common/text.h"
#include "grid_fixture.h"
#include "measure/index.h"
#include "support.h"

#include <filesystem>
#include <gtest/gtest.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;

namespace fs = std::filesystem;

namespace {

// A grids folder of the test's own, removed at the end
struct GridsFolder {
  fs::path root = fs::temp_directory_path() / ("unceff_grids_" + std::to_string(getpid()));
  GridsFolder() { fs::remove_all(root); }
  ~GridsFolder() { fs::remove_all(root); }
  std::string committed(const std::string &corner, const std::string &cell) const {
    return gridPath(root.string(), "sky130_fd_sc_hd", corner, cell);
  }
  std::string copy(const std::string &corner, const std::string &cell) const {
    return (root / "build/sky130_fd_sc_hd" / corner / cell / "grid.toml").string();
  }
};

std::string gridText(const std::string &cell, const std::string &corner, const std::string &slews = "[10, 20]") {
  return "cell = \"" + cell + "\"\ncorner = \"" + corner + "\"\nslew_ps = " + slews + "\n[load_ff]\nY = [1, 2]\n";
}

} // namespace

TEST(Grid, RoundTrip) {
  GridsFolder folder;
  std::string path = folder.committed("ss_n40C_1v28", "cell");
  writeGrid(path, sampleGrid(), "test");
  CellGrid back = readGrid(path);
  EXPECT_EQ(back.slews.size(), 3u);
  EXPECT_NEAR(back.slews[1], 100e-12, 1e-21);
  EXPECT_NEAR(back.loadsOf("Y")[3], 8e-15, 1e-24);
  EXPECT_THROW(back.loadsOf("Z"), Error);
}

TEST(Grid, GarbledFilesFail) {
  GridsFolder folder;
  std::string path = folder.committed("x", "c");
  writeFileAtomic(path, gridText("c", "x", "[10, 5]"));
  EXPECT_THROW(readGrid(path), Error);
  writeFileAtomic(path, "cell = \"c\"\ncorner = \"x\"\nslew_ps = [10, 20]\n");
  EXPECT_THROW(readGrid(path), Error);
  writeFileAtomic(path, "cell = \"c\"\ncorner = \"x\"\nslew_ps = [10, 20\n");
  EXPECT_THROW(readGrid(path), Error);
  EXPECT_THROW(readGrid(path + ".missing"), Error);
  writeFileAtomic(path, gridText("c", "x"));
  EXPECT_EQ(readGrid(path).slews.size(), 2u);
}

TEST(Grid, AxisValueOfAnotherTypeFailsNamingTheEntry) {
  GridsFolder folder;
  std::string path = folder.committed("x", "c");
  const std::vector<std::pair<std::string, std::string>> refused = {
      {"[10, \"20\"]", "slew_ps entry 2 must be a number, not the string \"20\""},
      {"[10, true]", "slew_ps entry 2 must be a number, not the boolean true"},
      {"[10, inf]", "slew_ps entry 2 must be a finite number"},
      {"[0, 20]", "slew_ps entry 1 must be above 0, not the integer 0"},
  };
  for (const auto &[slews, expected] : refused) {
    writeFileAtomic(path, gridText("c", "x", slews));
    std::string reason = errorOf([&] { readGrid(path); });
    EXPECT_NE(reason.find(path + " " + expected), std::string::npos) << slews << ": " << reason;
  }
  writeFileAtomic(path, gridText("c", "x", "[10, 20.5]"));
  EXPECT_DOUBLE_EQ(readGrid(path).slews[1], 20.5e-12);
}

// a file is the index of the cell and corner of its path, as committed and as the build's copy

TEST(Grid, CellOrCornerOtherThanThePathsFailsNamingBoth) {
  GridsFolder folder;
  const std::string inv = "sky130_fd_sc_hd__inv_1", nand = "sky130_fd_sc_hd__nand2_1";
  for (bool copy : {false, true}) {
    auto path = [&](const std::string &corner, const std::string &cell) {
      return copy ? folder.copy(corner, cell) : folder.committed(corner, cell);
    };
    std::string other = path("ss_n40C_1v28", nand);
    writeFileAtomic(other, gridText(inv, "ss_n40C_1v28"));
    std::string reason = errorOf([&] { readGrid(other); });
    EXPECT_NE(reason.find(other + ": the file names " + inv + " at ss_n40C_1v28, but its path is the index of " +
                          nand + " at ss_n40C_1v28"),
              std::string::npos)
        << reason;

    other = path("tt_025C_1v80", inv);
    writeFileAtomic(other, gridText(inv, "ss_n40C_1v28"));
    reason = errorOf([&] { readGrid(other); });
    EXPECT_NE(reason.find(other + ": the file names " + inv + " at ss_n40C_1v28, but its path is the index of " +
                          inv + " at tt_025C_1v80"),
              std::string::npos)
        << reason;

    std::string own = path("ss_n40C_1v28", inv);
    writeFileAtomic(own, gridText(inv, "ss_n40C_1v28"));
    EXPECT_EQ(readGrid(own).cell, inv) << own;
  }
}
