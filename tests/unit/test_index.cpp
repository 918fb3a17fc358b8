#include "common/error.h"
#include "common/text.h"
#include "grid_fixture.h"
#include "measure/index.h"

#include <filesystem>
#include <gtest/gtest.h>

using namespace unceff;
using namespace unceff::test;

TEST(Grid, RoundTrip) {
  std::string path = std::filesystem::temp_directory_path() / "unceff_grid_test.toml";
  writeGrid(path, sampleGrid(), "test");
  CellGrid back = readGrid(path);
  EXPECT_EQ(back.slews.size(), 3u);
  EXPECT_NEAR(back.slews[1], 100e-12, 1e-21);
  EXPECT_NEAR(back.loadsOf("Y")[3], 8e-15, 1e-24);
  EXPECT_THROW(back.loadsOf("Z"), Error);
}

TEST(Grid, GarbledFilesFail) {
  std::string path = std::filesystem::temp_directory_path() / "unceff_grid_bad.toml";
  writeFileAtomic(path, "cell = \"c\"\ncorner = \"x\"\nslew_ps = [10, 5]\n[load_ff]\nY = [1, 2]\n");
  EXPECT_THROW(readGrid(path), Error);
  writeFileAtomic(path, "cell = \"c\"\ncorner = \"x\"\nslew_ps = [10, 20]\n");
  EXPECT_THROW(readGrid(path), Error);
  writeFileAtomic(path, "cell = \"c\"\ncorner = \"x\"\nslew_ps = [10, 20\n");
  EXPECT_THROW(readGrid(path), Error);
  EXPECT_THROW(readGrid(path + ".missing"), Error);
}
