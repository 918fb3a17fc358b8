#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "extract/cellview.h"
#include "extract/extract.h"
#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <gtest/gtest.h>
#include <map>
#include <regex>

namespace fs = std::filesystem;
using namespace unceff;
using namespace unceff::test;

namespace {

const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/extract/";

std::vector<std::string> names(const std::vector<Port> &ports) {
  std::vector<std::string> found;
  for (const Port &port : ports)
    found.push_back(port.name);
  return found;
}

fs::path makeTemporaryFolder(const std::string &stem) {
  std::string pattern = (fs::temp_directory_path() / (stem + "XXXXXX")).string();
  if (!mkdtemp(pattern.data()))
    throw Error("cannot make a temporary folder from " + pattern);
  return pattern;
}

CellView sampleView() {
  CellView cell;
  cell.name = "sky130_fd_sc_hd__a22oi_1";
  cell.ports = {{"A1", "input", "signal"},  {"A2", "input", "signal"}, {"VGND", "inout", "ground"},
                {"VNB", "inout", "ground"}, {"VPB", "inout", "power"},  {"VPWR", "inout", "power"},
                {"Y", "output", "signal"}};
  cell.area = 7.5072;
  cell.netlist = "sky130_fd_sc_hd__a22oi_1.spice";
  cell.railCapacitance = {{"Y:VGND", 2.4515e-16}, {"Y:VPWR", 2.0062e-16}};
  cell.substrate = "VNB";
  return cell;
}

} // namespace

// cell view

TEST(CellView, JsonRoundTrip) {
  CellView cell = sampleView();
  CellView back = cellViewFromJson(nlohmann::json::parse(toJson(cell).dump()));
  EXPECT_EQ(back.name, cell.name);
  ASSERT_EQ(back.ports.size(), cell.ports.size());
  for (size_t at = 0; at < cell.ports.size(); ++at) {
    EXPECT_EQ(back.ports[at].name, cell.ports[at].name);
    EXPECT_EQ(back.ports[at].direction, cell.ports[at].direction);
    EXPECT_EQ(back.ports[at].use, cell.ports[at].use);
  }
  EXPECT_DOUBLE_EQ(back.area, cell.area);
  EXPECT_EQ(back.netlist, cell.netlist);
  EXPECT_EQ(back.railCapacitance, cell.railCapacitance);
  EXPECT_EQ(back.substrate, cell.substrate);
}

TEST(CellView, SignalPortsByDirection) {
  CellView cell = sampleView();
  EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A1", "A2"}));
  EXPECT_EQ(cell.outputs(), (std::vector<std::string>{"Y"}));
  EXPECT_EQ(cell.port("VPB").use, "power");
  std::string message = errorOf([&] { cell.port("B3"); });
  EXPECT_NE(message.find("B3"), std::string::npos) << message;
  EXPECT_NE(message.find(cell.name), std::string::npos) << message;
}

TEST(CellView, ReadResolvesNetlistBesideJson) {
  fs::path folder = makeTemporaryFolder("unceff_cellview_");
  writeFileAtomic((folder / "view.json").string(), toJson(sampleView()).dump(2));
  CellView cell = readCellView((folder / "view.json").string());
  EXPECT_EQ(fs::path(cell.netlist), folder / "sky130_fd_sc_hd__a22oi_1.spice");
  fs::remove_all(folder);
}

TEST(CellView, MissingFileFails) {
  std::string path = cases + "absent.json";
  std::string message = errorOf([&] { readCellView(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(CellView, GarbledFileFails) {
  std::string path = cases + "garbled.json";
  std::string message = errorOf([&] { readCellView(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(CellView, UnknownDirectionFails) {
  nlohmann::json json = toJson(sampleView());
  json["ports"][6]["direction"] = "sideways";
  std::string message = errorOf([&] { cellViewFromJson(json); });
  EXPECT_NE(message.find("port Y"), std::string::npos) << message;
  EXPECT_NE(message.find("sideways"), std::string::npos) << message;
}

TEST(CellView, MissingKeyFails) {
  nlohmann::json json = toJson(sampleView());
  json.erase("area");
  std::string message = errorOf([&] { cellViewFromJson(json); });
  EXPECT_NE(message.find("area"), std::string::npos) << message;
}

// netlist reader

TEST(SubcktPorts, ContinuedPortList) {
  EXPECT_EQ(readSubcktPorts(cases + "continued.spice", "twin"),
            (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"}));
}

TEST(SubcktPorts, CellNotInFileFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "continued.spice", "triplet"); });
  EXPECT_NE(message.find("triplet"), std::string::npos) << message;
}

TEST(SubcktPorts, CutOffParameterFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "garbled.spice", "sky130_fd_sc_hd__a22oi_1"); });
  EXPECT_NE(message.find("garbled.spice:6:"), std::string::npos) << message;
}

TEST(SubcktPorts, CapacitorWithOneNodeFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "short_capacitor.spice", "short"); });
  EXPECT_NE(message.find("short_capacitor.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("C1"), std::string::npos) << message;
}

TEST(SubcktPorts, UnclosedSubcktFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "unclosed.spice", "open"); });
  EXPECT_NE(message.find("unclosed.spice:3:"), std::string::npos) << message;
  EXPECT_NE(message.find(".ends"), std::string::npos) << message;
}

TEST(SubcktPorts, UnknownElementFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "unknown_element.spice", "coil"); });
  EXPECT_NE(message.find("unknown_element.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("L0"), std::string::npos) << message;
}

TEST(SubcktPorts, BadNumberFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "bad_number.spice", "smudge"); });
  EXPECT_NE(message.find("bad_number.spice:5:"), std::string::npos) << message;
  EXPECT_NE(message.find("0.0x5f"), std::string::npos) << message;
}

TEST(SubcktPorts, MissingFileFails) {
  std::string message = errorOf([&] { readSubcktPorts(cases + "absent.spice", "twin"); });
  EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
}

std::vector<Port> twinPorts() {
  return {{"A", "input", "signal"},  {"B", "input", "signal"}, {"VGND", "inout", "ground"},
          {"VNB", "inout", "ground"}, {"VPB", "inout", "power"}, {"VPWR", "inout", "power"},
          {"Y", "output", "signal"},  {"Z", "output", "signal"}};
}

// canonical netlist

TEST(CanonicalNetlist, TwoOrdersGiveOneText) {
  std::string one = canonicalNetlist(cases + "canonical_one.spice");
  EXPECT_EQ(one, canonicalNetlist(cases + "canonical_other.spice"));
  EXPECT_EQ(one, "* extracted by Magic, elements sorted by kind and nodes and named in that order\n"
                 ".subckt pair Y A VPWR VGND VPB VNB\n"
                 "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.168 pd=1.34 as=0.26 ps=2.52 w=1 l=0.15\n"
                 "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.1092 ps=1.18 w=0.65 l=0.15\n"
                 "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.168 ps=1.34 w=1 l=0.15\n"
                 "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.168 ps=1.34 w=1 l=0.15\n"
                 "R0 A a_27_47# 12.5\n"
                 "C0 A VGND 2e-18\n"
                 "C1 A VGND 3e-18\n"
                 "C2 A VPWR 4.571e-17\n"
                 "C3 A Y 4.76e-17\n"
                 "C4 VGND Y 9.986e-17\n"
                 "C5 VNB a_27_47# 0\n"
                 "C6 VPB Y 1.774e-17\n"
                 "C7 VPWR Y 1.2759e-16\n"
                 ".ends\n");
}

TEST(CanonicalNetlist, ReadersAgreeWithTheSource) {
  fs::path folder = makeTemporaryFolder("unceff_canonical_");
  std::string path = (folder / "twin.spice").string();
  writeFileAtomic(path, canonicalNetlist(cases + "continued.spice"));
  EXPECT_EQ(readSubcktPorts(path, "twin"), readSubcktPorts(cases + "continued.spice", "twin"));
  // the source's 2.5f is 2.5 times 1e-15 and the canonical 2.5e-15 the nearest double, one unit apart
  std::map<std::string, double> canonical = railCapacitance(path, "twin", twinPorts());
  std::map<std::string, double> source = railCapacitance(cases + "continued.spice", "twin", twinPorts());
  ASSERT_EQ(canonical.size(), source.size());
  for (const auto &[pair, farads] : source)
    EXPECT_NEAR(canonical.at(pair), farads, 1e-12 * farads) << pair;
  fs::remove_all(folder);
}

TEST(CanonicalNetlist, GarbledNetlistFails) {
  std::string message = errorOf([&] { canonicalNetlist(cases + "garbled.spice"); });
  EXPECT_NE(message.find("garbled.spice:6:"), std::string::npos) << message;
}

TEST(CanonicalNetlist, NoSubcktFails) {
  std::string message = errorOf([&] { canonicalNetlist(cases + "no_subckt.spice"); });
  EXPECT_NE(message.find("no .subckt"), std::string::npos) << message;
}

TEST(CanonicalNetlist, MissingFileFails) {
  std::string message = errorOf([&] { canonicalNetlist(cases + "absent.spice"); });
  EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
}

// rail capacitance

TEST(RailCapacitance, SumsBothNodeOrdersAndSkipsBodies) {
  std::map<std::string, double> rails = railCapacitance(cases + "continued.spice", "twin", twinPorts());
  ASSERT_EQ(rails.size(), 4u);
  EXPECT_NEAR(rails.at("Y:VPWR"), 3.5e-15, 1e-24);
  EXPECT_NEAR(rails.at("Y:VGND"), 0.9e-15, 1e-24);
  EXPECT_NEAR(rails.at("Z:VPWR"), 0.3e-15, 1e-24);
  EXPECT_NEAR(rails.at("Z:VGND"), 0.6e-15, 1e-24);
  EXPECT_EQ(rails.count("Y:VPB"), 0u);
  EXPECT_EQ(rails.count("Y:VNB"), 0u);
}

TEST(RailCapacitance, NoSupplyOnADiffusionFails) {
  std::vector<Port> ports = twinPorts();
  ports[2].use = "signal";
  ports[5].use = "signal";
  std::string message = errorOf([&] { railCapacitance(cases + "continued.spice", "twin", ports); });
  EXPECT_NE(message.find("continued.spice"), std::string::npos) << message;
}

TEST(RailCapacitance, PortMissingFromSubcktFails) {
  std::vector<Port> ports = twinPorts();
  ports.push_back({"W", "output", "signal"});
  std::string message = errorOf([&] { railCapacitance(cases + "continued.spice", "twin", ports); });
  EXPECT_NE(message.find("no port W"), std::string::npos) << message;
}

// Magic extraction against the kit

class Extraction : public ::testing::Test {
protected:
  static inline Config config;
  static inline fs::path folder;
  static inline std::map<std::string, CellView> views;

  static void TearDownTestSuite() {
    if (!folder.empty())
      fs::remove_all(folder);
  }

  void SetUp() override {
    const char *pdk = std::getenv("PDK_ROOT");
    ASSERT_TRUE(pdk && *pdk) << "PDK_ROOT is not set, and the extraction tests need the sky130A kit under it";
    if (folder.empty()) {
      config = loadConfig(std::string(UNCEFF_SOURCE_DIR) + "/config/unceff.toml", UNCEFF_SOURCE_DIR, "sky130");
      folder = makeTemporaryFolder("unceff_extract_");
    }
  }

  static const CellView &view(const std::string &cell) {
    std::string name = config.kit.cellName(cell);
    auto found = views.find(name);
    if (found == views.end())
      found = views.emplace(name, extractCell(config.kit, name, (folder / "out").string(),
                                              (folder / "work" / name).string(), config.root))
                  .first;
    return found->second;
  }

  static void expectPorts(const CellView &cell, const std::vector<Port> &expected) {
    ASSERT_EQ(names(cell.ports), names(expected)) << cell.name;
    for (size_t at = 0; at < expected.size(); ++at) {
      EXPECT_EQ(cell.ports[at].direction, expected[at].direction) << cell.name << " " << expected[at].name;
      EXPECT_EQ(cell.ports[at].use, expected[at].use) << cell.name << " " << expected[at].name;
    }
  }
};

TEST_F(Extraction, Inverter) {
  const CellView &cell = view("inv_1");
  expectPorts(cell, {{"A", "input", "signal"},
                     {"VGND", "inout", "ground"},
                     {"VNB", "inout", "ground"},
                     {"VPB", "inout", "power"},
                     {"VPWR", "inout", "power"},
                     {"Y", "output", "signal"}});
  EXPECT_NEAR(cell.area, 3.7536, 1e-9);
  EXPECT_EQ(cell.substrate, "VNB");
  EXPECT_EQ(readSubcktPorts(cell.netlist, cell.name), names(cell.ports));
}

TEST_F(Extraction, A22oi) {
  const CellView &cell = view("a22oi_1");
  expectPorts(cell, {{"A1", "input", "signal"},
                     {"A2", "input", "signal"},
                     {"B1", "input", "signal"},
                     {"B2", "input", "signal"},
                     {"VGND", "inout", "ground"},
                     {"VNB", "inout", "ground"},
                     {"VPB", "inout", "power"},
                     {"VPWR", "inout", "power"},
                     {"Y", "output", "signal"}});
  EXPECT_NEAR(cell.area, 7.5072, 1e-9);
  EXPECT_EQ(cell.substrate, "VNB");
  EXPECT_EQ(cell.outputs(), (std::vector<std::string>{"Y"}));
}

TEST_F(Extraction, A22oiRailCapacitance) {
  const CellView &cell = view("a22oi_1");
  ASSERT_EQ(cell.railCapacitance.size(), 2u);
  EXPECT_GT(cell.railCapacitance.at("Y:VPWR"), 0);
  EXPECT_GT(cell.railCapacitance.at("Y:VGND"), 0);
  EXPECT_LT(cell.railCapacitance.at("Y:VPWR"), 10e-15);
  EXPECT_LT(cell.railCapacitance.at("Y:VGND"), 10e-15);
}

// Areas below are the kit's Liberty areas of the same cells.
TEST_F(Extraction, AreaMatchesKit) {
  EXPECT_NEAR(view("nand2_1").area, 3.7536, 1e-9);
  EXPECT_NEAR(view("nand3_4").area, 17.5168, 1e-9);
}

TEST_F(Extraction, JsonOnDiskMatches) {
  const CellView &cell = view("a22oi_1");
  fs::path json = folder / "out" / (cell.name + ".json");
  CellView read = readCellView(json.string());
  EXPECT_EQ(names(read.ports), names(cell.ports));
  EXPECT_DOUBLE_EQ(read.area, cell.area);
  EXPECT_EQ(read.railCapacitance, cell.railCapacitance);
  EXPECT_EQ(fs::path(read.netlist), fs::path(cell.netlist));
  EXPECT_TRUE(fs::is_regular_file(read.netlist));
}

// Magic writes the coupling capacitors in another order on every run, and a job hash covers the netlist.
TEST_F(Extraction, TwoExtractionsAreIdentical) {
  const CellView &cell = view("a22oi_1");
  fs::path again = folder / "again";
  extractCell(config.kit, cell.name, again.string(), (folder / "work" / "again").string(), config.root);
  EXPECT_EQ(readFile((again / (cell.name + ".spice")).string()), readFile(cell.netlist));
  EXPECT_EQ(readFile((again / (cell.name + ".json")).string()),
            readFile((folder / "out" / (cell.name + ".json")).string()));
}

TEST_F(Extraction, NetlistLoadsInNgspice) {
  const CellView &cell = view("a22oi_1");
  fs::path run = folder / "ngspice";
  fs::create_directories(run);
  // all inputs low, so Y must be at the supply
  std::string deck = "* a22oi_1 extracted netlist load check\n"
                     ".lib " + config.kit.models + " ss\n"
                     ".include " + cell.netlist + "\n"
                     "Vpwr VPWR 0 1.28\nVgnd VGND 0 0\nVpb VPB 0 1.28\nVnb VNB 0 0\n"
                     "Va1 A1 0 0\nVa2 A2 0 0\nVb1 B1 0 0\nVb2 B2 0 0\n"
                     "X1 A1 A2 B1 B2 VGND VNB VPB VPWR Y " + cell.name + "\n"
                     ".control\nop\nprint v(y)\n.endc\n.end\n";
  writeFileAtomic((run / "load.sp").string(), deck);
  std::string command = "cd '" + run.string() + "' && ngspice -b load.sp > ngspice.log 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string log = readFile((run / "ngspice.log").string());
  ASSERT_EQ(status, 0) << "ngspice -b failed or is missing:\n" << log;
  for (const std::string &line : split(log, '\n'))
    EXPECT_TRUE(line.find("Error") == std::string::npos && line.find("error:") == std::string::npos) << line;
  std::smatch match;
  ASSERT_TRUE(std::regex_search(log, match, std::regex(R"(v\(y\) = (\S+))"))) << log;
  EXPECT_NEAR(parseNumber(match[1], "ngspice v(y)"), 1.28, 0.01);
}

TEST_F(Extraction, MissingLayoutFails) {
  fs::path work = folder / "work" / "nokit";
  std::string message = errorOf([&] {
    extractCell(config.kit, "sky130_fd_sc_hd__nokit_1", (folder / "out").string(), work.string(), config.root);
  });
  EXPECT_NE(message.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << message;
  EXPECT_NE(message.find(config.kit.layouts), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(work / "magic.log"));
}

TEST_F(Extraction, RootWithoutScriptFails) {
  std::string message = errorOf([&] {
    extractCell(config.kit, "inv_1", (folder / "out").string(), (folder / "work" / "noroot").string(),
                (folder / "out").string());
  });
  EXPECT_NE(message.find("tcl/extract.tcl"), std::string::npos) << message;
}

TEST_F(Extraction, MagicFailureNamesLog) {
  fs::path root = folder / "broken";
  writeFileAtomic((root / "tcl/extract.tcl").string(), "puts stderr \"stopped on purpose\"\nexit 1\n");
  fs::path work = folder / "work" / "broken";
  std::string message = errorOf([&] {
    extractCell(config.kit, "inv_1", (folder / "broken_out").string(), work.string(), root.string());
  });
  EXPECT_NE(message.find((work / "magic.log").string()), std::string::npos) << message;
  EXPECT_NE(message.find("stopped on purpose"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder / "broken_out"));
}

TEST_F(Extraction, NoNetlistNamesLog) {
  fs::path root = folder / "idle";
  writeFileAtomic((root / "tcl/extract.tcl").string(), "quit -noprompt\n");
  fs::path work = folder / "work" / "idle";
  std::string message = errorOf([&] {
    extractCell(config.kit, "inv_1", (folder / "idle_out").string(), work.string(), root.string());
  });
  EXPECT_NE(message.find("gave no"), std::string::npos) << message;
  EXPECT_NE(message.find((work / "magic.log").string()), std::string::npos) << message;
}

TEST_F(Extraction, KitFolderUntouched) {
  view("inv_1");
  view("a22oi_1");
  std::vector<std::string> written;
  for (const auto &entry : fs::directory_iterator(config.kit.layouts))
    if (entry.path().extension() == ".ext")
      written.push_back(entry.path().string());
  EXPECT_TRUE(written.empty()) << written.size() << " .ext files in " << config.kit.layouts << ", first "
                               << written.front();
}
