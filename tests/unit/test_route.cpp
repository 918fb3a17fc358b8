#include "common/text.h"
#include "net/route.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
const std::string cases = root + "/tests/cases/nets/";
const std::string platform = "$FLOW_HOME/platforms/sky130hd";

struct RouteFolder {
  fs::path path;
  explicit RouteFolder(const std::string &name) {
    path = fs::temp_directory_path() / ("unceff_route_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~RouteFolder() { fs::remove_all(path); }
  std::string file(const std::string &name) const { return (path / name).string(); }

  RouteFiles files(const std::string &verilog, const std::string &placement) const {
    return {verilog, placement, file("two_inv.spef"), file("two_inv.def"), file("route.log"), file("prelude.tcl")};
  }
  // A copy of the tiny placement with one line replaced
  std::string placement(const std::string &from, const std::string &to) const {
    std::string text = readFile(cases + "two_inv.place");
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    std::string path = file("edited.place");
    writeFileAtomic(path, text.replace(at, from.size(), to));
    return path;
  }
  bool leftNoOutput() const {
    for (const auto &entry : fs::directory_iterator(path)) {
      std::string name = entry.path().filename().string();
      if (name.find(".spef") != std::string::npos || name.find(".def") != std::string::npos)
        return false;
    }
    return true;
  }
};

} // namespace

TEST(Route, TinyPlacementRoutesAndExtracts) {
  RouteFolder folder("tiny");
  RouteFiles files = folder.files(cases + "two_inv.v", cases + "two_inv.place");
  routePath(root, platform, 64, files);

  std::string spef = readFile(files.spef), def = readFile(files.def);
  EXPECT_EQ(count(spef, "*D_NET"), 3u);
  EXPECT_EQ(count(spef, "*RES"), 3u);
  EXPECT_NE(def.find("- u0 sky130_fd_sc_hd__inv_1 + FIXED ( 11960 10880 ) N"), std::string::npos);
  EXPECT_NE(def.find("- u1 sky130_fd_sc_hd__inv_1 + FIXED ( 23920 10880 ) N"), std::string::npos);
  EXPECT_NE(def.find("+ LAYER met3"), std::string::npos);
  EXPECT_FALSE(fs::exists(files.def + ".drc"));
  EXPECT_NE(readFile(files.log).find("route.tcl done: 2 instances, 3 nets"), std::string::npos);
  for (const auto &entry : fs::directory_iterator(folder.path))
    EXPECT_EQ(entry.path().string().find(".part"), std::string::npos) << entry.path();
}

TEST(Route, PlacementLineThatDoesNotParseFailsNamingIt) {
  RouteFolder folder("garbled");
  std::string placement = folder.placement("place u1 0 30", "place u1 0 thirty");
  std::string reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(placement + ":5: site 'thirty' is not a non-negative integer"), std::string::npos) << reason;
  EXPECT_NE(reason.find(folder.file("route.log")), std::string::npos) << reason;
  EXPECT_TRUE(folder.leftNoOutput());

  placement = folder.placement("pin y right 0", "pin y middle 0");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(placement + ":7: side 'middle' is not left, right, bottom or top"), std::string::npos)
      << reason;

  placement = folder.placement("place u1 0 30", "place u1 0 30 N");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(placement + ":5: 'place u1 0 30 N' needs 4 fields"), std::string::npos) << reason;
}

TEST(Route, UnplacedOrUnknownInstanceOrPortFails) {
  RouteFolder folder("unplaced");
  std::string placement = folder.placement("place u1 0 30\n", "");
  std::string reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find("not placed: instance u1"), std::string::npos) << reason;
  EXPECT_TRUE(folder.leftNoOutput());

  placement = folder.placement("pin y right 0\n", "");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find("not placed: port y"), std::string::npos) << reason;

  placement = folder.placement("place u1 0 30", "place u1 0 30\nplace u2 0 20");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(":6: instance u2 is not in module two_inv"), std::string::npos) << reason;
}

TEST(Route, PlacementOutsideTheCoreOrOverlappingFails) {
  RouteFolder folder("outside");
  // inv_1 is three sites wide, so in a core of 40 sites site 37 is the last it fits at
  std::string placement = folder.placement("place u1 0 30", "place u1 0 37");
  routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement));

  placement = folder.placement("place u1 0 30", "place u1 0 38");
  std::string reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(":5: instance u1 at row 0, sites 38 to 40, lies outside the core"), std::string::npos)
      << reason;

  placement = folder.placement("place u1 0 30", "place u1 0 6");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(":5: instance u1 overlaps u0 at row 0, site 6"), std::string::npos) << reason;

  placement = folder.placement("pin y right 0", "pin y right 1");
  reason = errorOf([&] { routePath(root, platform, 64, folder.files(cases + "two_inv.v", placement)); });
  EXPECT_NE(reason.find(":7: pin y at right position 1 lies outside the core's 1"), std::string::npos) << reason;
}

TEST(Route, MissingPlatformFolderFails) {
  RouteFolder folder("platform");
  std::string reason = errorOf([&] {
    routePath(root, "$FLOW_HOME/platforms/nokit", 64, folder.files(cases + "two_inv.v", cases + "two_inv.place"));
  });
  EXPECT_NE(reason.find("platforms/nokit"), std::string::npos) << reason;
  EXPECT_NE(reason.find("does not exist"), std::string::npos) << reason;
  EXPECT_TRUE(folder.leftNoOutput());
}

TEST(Route, ViolationsLeftByTheDetailedRouterFail) {
  // The crossing nets leave three violations after the first iteration of the router and none after the second.
  RouteFolder folder("crossing");
  RouteFiles files = folder.files(cases + "crossing.v", cases + "crossing.place");
  std::string reason = errorOf([&] { routePath(root, platform, 1, files); });
  EXPECT_NE(reason.find("detailed_route left 3 DRC violations with an iteration limit of 1 (3 in " + files.def + ".drc)"),
            std::string::npos)
      << reason;
  EXPECT_NE(reason.find(files.log), std::string::npos) << reason;
  EXPECT_TRUE(fs::exists(files.def + ".drc"));
  EXPECT_FALSE(fs::exists(files.spef));
  EXPECT_FALSE(fs::exists(files.def));

  routePath(root, platform, 2, files);
  EXPECT_FALSE(fs::exists(files.def + ".drc"));
  EXPECT_EQ(count(readFile(files.spef), "*D_NET"), 8u);
}

// Runs the action with PATH set to one folder, which holds an openroad script with the given body when the body is
// not empty.
static std::string withOpenroad(const RouteFolder &folder, const std::string &body, const std::function<void()> &action) {
  fs::create_directories(folder.path / "bin");
  if (!body.empty()) {
    writeFileAtomic(folder.file("bin/openroad"), "#!/bin/sh\n" + body);
    fs::permissions(folder.file("bin/openroad"), fs::perms::owner_all);
  }
  std::string path = std::getenv("PATH");
  setenv("PATH", folder.file("bin").c_str(), 1);
  std::string reason = errorOf(action);
  setenv("PATH", path.c_str(), 1);
  return reason;
}

TEST(Route, MissingOrFailingOpenroadFails) {
  RouteFolder folder("openroad");
  RouteFiles files = folder.files(cases + "two_inv.v", cases + "two_inv.place");
  auto route = [&] { routePath(root, platform, 64, files); };

  std::string reason = withOpenroad(folder, "", route);
  EXPECT_NE(reason.find("openroad did not run"), std::string::npos) << reason;
  EXPECT_NE(reason.find(files.log), std::string::npos) << reason;

  reason = withOpenroad(folder, "echo '[ERROR GRT-0118] Routing congestion too high.'\nexit 0\n", route);
  EXPECT_NE(reason.find("openroad reported [ERROR GRT-0118] Routing congestion too high."), std::string::npos)
      << reason;
  EXPECT_NE(reason.find(files.log), std::string::npos) << reason;

  reason = withOpenroad(folder, "exit 0\n", route);
  EXPECT_NE(reason.find("openroad wrote no " + files.spef), std::string::npos) << reason;

  reason = withOpenroad(folder, "exit 2\n", route);
  EXPECT_NE(reason.find("openroad exited with 2, see " + files.log), std::string::npos) << reason;
  EXPECT_TRUE(folder.leftNoOutput());
}
