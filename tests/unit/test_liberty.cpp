#include "common/error.h"
#include "common/text.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/liberty";
const std::string handmade = "handmade__ss_100C_1v50.lib";

std::string kitLiberty(const std::string &corner) {
  return expandVariables("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib");
}

// Runs a call that must throw an Error and returns its reason.
template <typename Call> std::string failure(Call call) {
  try {
    call();
  } catch (const Error &error) {
    return error.what();
  }
  ADD_FAILURE() << "no Error was thrown";
  return "";
}

// A folder of its own under the system's temporary folder, removed at the end of the test.
struct ScratchFolder {
  fs::path path;
  explicit ScratchFolder(const std::string &name) {
    path = fs::temp_directory_path() / ("unceff_liberty_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~ScratchFolder() { fs::remove_all(path); }
  std::string file(const std::string &name) const { return (path / name).string(); }
};

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run(const std::string &command) {
  ToolRun result;
  FILE *pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe)
    return result;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
    result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

bool toolExists(const std::string &tool) { return run("command -v " + tool).status == 0; }

// The handmade header with one attribute taken out, whatever its form (simple, complex, continued).
std::string withoutAttribute(const std::string &text, const std::string &name) {
  std::regex statement("\\n[ \\t]*" + name + "[ \\t]*[:(][^;]*;");
  std::string result = std::regex_replace(text, statement, "");
  EXPECT_NE(result, text) << name << " was not in the handmade header";
  return result;
}

std::string withValue(const std::string &text, const std::string &name, const std::string &value) {
  std::regex statement("(\\n[ \\t]*" + name + "[ \\t]*:)[^;]*;");
  std::string result = std::regex_replace(text, statement, "$1 " + value + ";");
  EXPECT_NE(result, text) << name << " was not in the handmade header";
  return result;
}

// A folder of handmade headers, one per corner name and supply in millivolts.
void writeCorners(const ScratchFolder &folder, const std::vector<std::pair<std::string, std::string>> &corners) {
  std::string text = readFile(cases + "/complete/" + handmade);
  for (const auto &[name, millivolts] : corners)
    writeFileAtomic(folder.file(name), withValue(text, "nom_voltage", millivolts));
}

} // namespace

// kit headers

TEST(LibertyHeader, LowSupplyCornerOfTheKit) {
  std::string path = kitLiberty("ss_n40C_1v28");
  Corner corner = readHeader(path);
  EXPECT_EQ(corner.name, "ss_n40C_1v28");
  EXPECT_EQ(corner.process, "ss");
  EXPECT_EQ(corner.section, "");
  EXPECT_EQ(corner.kitLiberty, path);
  EXPECT_DOUBLE_EQ(corner.voltage, 1.28);
  EXPECT_DOUBLE_EQ(corner.temperature, -40);
  for (double threshold : {corner.inputThresholdRise, corner.inputThresholdFall, corner.outputThresholdRise,
                           corner.outputThresholdFall})
    EXPECT_DOUBLE_EQ(threshold, 0.5);
  EXPECT_DOUBLE_EQ(corner.slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(corner.slewLowerFall, 0.2);
  EXPECT_DOUBLE_EQ(corner.slewUpperRise, 0.8);
  EXPECT_DOUBLE_EQ(corner.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(corner.slewDerate, 1);
  EXPECT_EQ(corner.timeUnit, "1ns");
  EXPECT_EQ(corner.capacitiveLoadUnit, "1pf");
  EXPECT_EQ(corner.voltageUnit, "1V");
  EXPECT_EQ(corner.currentUnit, "1mA");
  EXPECT_EQ(corner.leakagePowerUnit, "1nW");
  EXPECT_EQ(corner.pullingResistanceUnit, "1kohm");
  EXPECT_DOUBLE_EQ(corner.timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(corner.capacitanceScale, 1e-12);
  EXPECT_DOUBLE_EQ(corner.defaultMaxTransition, 5e-9);
}

TEST(LibertyHeader, TypicalCornerOfTheKit) {
  Corner corner = readHeader(kitLiberty("tt_025C_1v80"));
  EXPECT_EQ(corner.name, "tt_025C_1v80");
  EXPECT_EQ(corner.process, "tt");
  EXPECT_DOUBLE_EQ(corner.voltage, 1.8);
  EXPECT_DOUBLE_EQ(corner.temperature, 25);
  EXPECT_DOUBLE_EQ(corner.inputThresholdFall, 0.5);
  EXPECT_DOUBLE_EQ(corner.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(corner.timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(corner.capacitanceScale, 1e-12);
  EXPECT_DOUBLE_EQ(corner.defaultMaxTransition, 1.5e-9);
}

TEST(LibertyHeader, LowestSupplyOfTheKit) {
  std::string folder = expandVariables("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib");
  EXPECT_EQ(lowestSupplyCorner(folder, "sky130_fd_sc_hd"), "ss_n40C_1v28");
}

// handmade headers

TEST(LibertyHeader, HandmadeHeaderInOtherUnits) {
  Corner corner = readHeader(cases + "/complete/" + handmade);
  EXPECT_EQ(corner.name, "ss_100C_1v50");
  EXPECT_EQ(corner.process, "ss");
  EXPECT_DOUBLE_EQ(corner.voltage, 1.5);
  EXPECT_DOUBLE_EQ(corner.temperature, 100);
  EXPECT_DOUBLE_EQ(corner.inputThresholdRise, 0.55);
  EXPECT_DOUBLE_EQ(corner.inputThresholdFall, 0.45);
  EXPECT_DOUBLE_EQ(corner.outputThresholdRise, 0.6);
  EXPECT_DOUBLE_EQ(corner.outputThresholdFall, 0.4);
  EXPECT_DOUBLE_EQ(corner.slewLowerRise, 0.3);
  EXPECT_DOUBLE_EQ(corner.slewLowerFall, 0.1);
  EXPECT_DOUBLE_EQ(corner.slewUpperRise, 0.7);
  EXPECT_DOUBLE_EQ(corner.slewUpperFall, 0.9);
  EXPECT_DOUBLE_EQ(corner.slewDerate, 0.5);
  EXPECT_EQ(corner.timeUnit, "1ps");
  EXPECT_EQ(corner.capacitiveLoadUnit, "1ff");
  EXPECT_DOUBLE_EQ(corner.timeScale, 1e-12);
  EXPECT_DOUBLE_EQ(corner.capacitanceScale, 1e-15);
  EXPECT_DOUBLE_EQ(corner.defaultMaxTransition, 1.5e-9);
}

TEST(LibertyHeader, AttributeAfterTheFirstCellIsNotRead) {
  std::string path = cases + "/no_slew_derate/" + handmade;
  std::string reason = failure([&] { readHeader(path); });
  EXPECT_NE(reason.find("slew_derate_from_library"), std::string::npos) << reason;
  EXPECT_NE(reason.find(path), std::string::npos) << reason;
}

TEST(LibertyHeader, GarbledVoltageFails) {
  std::string path = cases + "/garbled_voltage/" + handmade;
  std::string reason = failure([&] { readHeader(path); });
  EXPECT_NE(reason.find("nom_voltage"), std::string::npos) << reason;
  EXPECT_NE(reason.find(path), std::string::npos) << reason;
}

TEST(LibertyHeader, EveryMissingAttributeIsNamed) {
  ScratchFolder folder("missing");
  std::string text = readFile(cases + "/complete/" + handmade);
  for (const char *name :
       {"nom_voltage", "nom_temperature", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
        "leakage_power_unit", "pulling_resistance_unit", "default_max_transition"}) {
    std::string path = folder.file(handmade);
    writeFileAtomic(path, withoutAttribute(text, name));
    std::string reason = failure([&] { readHeader(path); });
    EXPECT_NE(reason.find(name), std::string::npos) << name << ": " << reason;
    EXPECT_NE(reason.find(path), std::string::npos) << name << ": " << reason;
  }
}

TEST(LibertyHeader, GarbledValuesFail) {
  ScratchFolder folder("garbled");
  std::string text = readFile(cases + "/complete/" + handmade);
  std::vector<std::pair<std::string, std::string>> garbled = {
      {"nom_temperature", "hot"},
      {"slew_derate_from_library", "1.0x"},
      {"time_unit", "\"1 parsec\""},
      {"voltage_unit", "\"1ns\""},
      {"pulling_resistance_unit", "\"kohm\""},
      {"default_max_transition", "\"\""},
      // just past each end of a percentage
      {"input_threshold_pct_rise", "100"},
      {"output_threshold_pct_fall", "0"},
  };
  for (const auto &[name, value] : garbled) {
    std::string path = folder.file(handmade);
    writeFileAtomic(path, withValue(text, name, value));
    std::string reason = failure([&] { readHeader(path); });
    EXPECT_NE(reason.find(name), std::string::npos) << name << ": " << reason;
  }

  std::string path = folder.file(handmade);
  writeFileAtomic(path, std::regex_replace(text, std::regex("\"ff\""), "\"pq\""));
  EXPECT_NE(failure([&] { readHeader(path); }).find("capacitive_load_unit"), std::string::npos);

  writeFileAtomic(path, withValue(text, "input_threshold_pct_rise", "99.9"));
  EXPECT_DOUBLE_EQ(readHeader(path).inputThresholdRise, 0.999);
}

TEST(LibertyHeader, MissingFileFails) {
  std::string path = cases + "/complete/nokit__tt_025C_1v80.lib";
  EXPECT_NE(failure([&] { readHeader(path); }).find(path), std::string::npos);
}

TEST(LibertyHeader, FileNameWithoutCornerFails) {
  ScratchFolder folder("name");
  std::string path = folder.file("handmade.lib");
  fs::copy_file(cases + "/complete/" + handmade, path);
  EXPECT_NE(failure([&] { readHeader(path); }).find("LIBRARY__CORNER"), std::string::npos);
}

// lowest supply

TEST(LibertyHeader, LowestSupplyInBothOrders) {
  for (bool lowFirst : {true, false}) {
    ScratchFolder folder(lowFirst ? "lowfirst" : "lowlast");
    std::string first = lowFirst ? "1290" : "1300", second = lowFirst ? "1300" : "1290";
    writeCorners(folder, {{"handmade__aa_025C_1v29.lib", first},
                          {"handmade__bb_025C_1v30.lib", second},
                          {"handmade__cc_025C_1v00_ccsnoise.lib", "1000"},
                          {"other__dd_025C_1v00.lib", "1000"}});
    EXPECT_EQ(lowestSupplyCorner(folder.path.string(), "handmade"), lowFirst ? "aa_025C_1v29" : "bb_025C_1v30");
  }
}

TEST(LibertyHeader, TieAtTheLowestSupplyFails) {
  ScratchFolder folder("tie");
  writeCorners(folder, {{"handmade__aa_025C_1v29.lib", "1290"},
                        {"handmade__bb_025C_1v29.lib", "1290"},
                        {"handmade__cc_025C_1v50.lib", "1500"}});
  std::string reason = failure([&] { lowestSupplyCorner(folder.path.string(), "handmade"); });
  EXPECT_NE(reason.find("aa_025C_1v29"), std::string::npos) << reason;
  EXPECT_NE(reason.find("bb_025C_1v29"), std::string::npos) << reason;
}

TEST(LibertyHeader, TieAboveTheLowestSupplyIsFine) {
  ScratchFolder folder("tieabove");
  writeCorners(folder, {{"handmade__aa_025C_1v29.lib", "1290"},
                        {"handmade__bb_025C_1v50.lib", "1500"},
                        {"handmade__cc_025C_1v50.lib", "1500"}});
  EXPECT_EQ(lowestSupplyCorner(folder.path.string(), "handmade"), "aa_025C_1v29");
}

TEST(LibertyHeader, EmptyOrMissingFolderFails) {
  ScratchFolder folder("empty");
  writeCorners(folder, {{"handmade__cc_025C_1v00_ccsnoise.lib", "1000"}});
  EXPECT_NE(failure([&] { lowestSupplyCorner(folder.path.string(), "handmade"); }).find("handmade__"),
            std::string::npos);
  std::string missing = folder.file("nokit");
  EXPECT_NE(failure([&] { lowestSupplyCorner(missing, "handmade"); }).find(missing), std::string::npos);
}

// corner records

TEST(LibertyHeader, JsonRoundTrip) {
  Corner corner = readHeader(cases + "/complete/" + handmade);
  corner.section = "ss";
  nlohmann::json json = toJson(corner);
  EXPECT_TRUE(json.contains("default_max_transition"));
  EXPECT_TRUE(json.contains("capacitive_load_unit"));
  Corner back = cornerFromJson(nlohmann::json::parse(json.dump()));
  EXPECT_EQ(toJson(back), json);
  EXPECT_EQ(back.section, "ss");
  EXPECT_DOUBLE_EQ(back.slewUpperRise, 0.7);
  EXPECT_DOUBLE_EQ(back.capacitanceScale, 1e-15);
}

TEST(LibertyHeader, JsonWithoutAKeyFails) {
  nlohmann::json json = toJson(readHeader(cases + "/complete/" + handmade));
  for (const auto &item : json.items()) {
    nlohmann::json cut = json;
    cut.erase(item.key());
    EXPECT_NE(failure([&] { cornerFromJson(cut); }).find(item.key()), std::string::npos) << item.key();
  }
  nlohmann::json wrong = json;
  wrong["voltage"] = "1.28";
  EXPECT_NE(failure([&] { cornerFromJson(wrong); }).find("voltage"), std::string::npos);
}

// written libraries

namespace {

// A 3 x 3 table on made-up indices; every entry differs so that a swapped row or column shows.
Table2 madeUpTable(double start, double step) {
  Table2 table;
  table.index1 = {12e-12, 150e-12, 1.8e-9};
  table.index2 = {0.6e-15, 6e-15, 40e-15};
  for (int row = 0; row < 3; ++row)
    for (int column = 0; column < 3; ++column)
      table.values.push_back(start + step * (1 + row) * (1 + 2 * column));
  return table;
}

TimingGroup madeUpArc(const std::string &relatedPin, const std::string &when, double start) {
  TimingGroup timing;
  timing.relatedPin = relatedPin;
  timing.sense = "negative_unate";
  timing.type = "combinational";
  timing.when = when;
  timing.sdfCond = when.empty() ? "" : when + " == 1'b1";
  timing.cellRise = madeUpTable(start, 11e-12);
  timing.riseTransition = madeUpTable(start / 2, 17e-12);
  timing.cellFall = madeUpTable(start * 0.8, 9e-12);
  timing.fallTransition = madeUpTable(start / 3, 13e-12);
  return timing;
}

Library madeUpLibrary() {
  Library library;
  library.name = "unceff_ss_n40C_1v28";
  library.corner = readHeader(kitLiberty("ss_n40C_1v28"));
  library.corner.section = "ss";

  CellGroup cell;
  cell.name = "made_nand2";
  cell.area = 3.7536;
  cell.pgPins = {{"VPWR", "primary_power", "VPWR"},
                 {"VGND", "primary_ground", "VGND"},
                 {"VPB", "nwell", "VPB"},
                 {"VNB", "pwell", "VNB"}};

  PinGroup a, b, y;
  a.name = "A";
  a.direction = "input";
  a.riseCapacitance = 2.41e-15;
  a.fallCapacitance = 2.27e-15;
  a.capacitance = (a.riseCapacitance + a.fallCapacitance) / 2;
  b = a;
  b.name = "B";
  b.riseCapacitance = 2.53e-15;

  y.name = "Y";
  y.direction = "output";
  y.function = "!(A&B)";
  y.maxCapacitance = 40e-15;
  y.timings = {madeUpArc("A", "B", 31e-12), madeUpArc("B", "", 36e-12)};
  // the same size, other indices: still one template
  y.timings[1].cellFall->index1 = {20e-12, 300e-12, 3e-9};

  cell.pins = {a, b, y};
  library.cells = {cell};
  return library;
}

// The made-up library with receiver capacitance on input A and on the arc from A.
Library withReceivers() {
  Library library = madeUpLibrary();
  PinGroup &a = library.cells[0].pins[0];
  for (int part : {1, 2})
    for (bool rises : {true, false}) {
      Table1 pinTable;
      pinTable.index1 = {12e-12, 150e-12, 1.8e-9};
      double base = (part == 1 ? 2.1e-15 : 2.6e-15) + (rises ? 0 : 0.05e-15);
      pinTable.values = {base, base + 0.1e-15, base + 0.3e-15};
      a.receivers[receiverSlot(part, rises)] = pinTable;
      library.cells[0].pins[2].timings[0].receivers[receiverSlot(part, rises)] = madeUpTable(base, 0.01e-15);
    }
  return library;
}

} // namespace

TEST(LibertyWriter, LibraryLayout) {
  std::string text = writeLiberty(madeUpLibrary());
  EXPECT_TRUE(startsWith(text, "/* Written by unceff from its own ngspice runs at ss_n40C_1v28"));
  EXPECT_NE(text.find("*/\nlibrary (unceff_ss_n40C_1v28) {\n"), std::string::npos);
  EXPECT_EQ(count(text, "lu_table_template ("), 1u);
  EXPECT_EQ(count(text, "lu_table_template (del_1_3_3)"), 1u);
  EXPECT_EQ(count(text, "index_1 ("), 9u);
  EXPECT_EQ(count(text, "index_1 (\"0.02, 0.3, 3\")"), 1u);
  EXPECT_NE(text.find("capacitive_load_unit (1, pf);"), std::string::npos);
  EXPECT_NE(text.find("nom_voltage : 1.28;"), std::string::npos);
  EXPECT_NE(text.find("voltage_map (VPB, 1.28);"), std::string::npos);
  EXPECT_NE(text.find("voltage_map (VNB, 0);"), std::string::npos);
  EXPECT_NE(text.find("slew_upper_threshold_pct_fall : 80;"), std::string::npos);
  EXPECT_NE(text.find("default_max_transition : 5;"), std::string::npos);
  EXPECT_NE(text.find("rise_capacitance : 0.00241;"), std::string::npos);
  EXPECT_NE(text.find("max_capacitance : 0.04;"), std::string::npos);

  // timing attributes, then the tables in Liberty's order
  size_t timing = text.find("timing () {");
  std::vector<std::string> order = {"related_pin : \"A\"", "timing_sense : negative_unate",
                                    "timing_type : combinational", "when : \"B\"", "sdf_cond : \"B == 1'b1\"",
                                    "cell_rise (del_1_3_3)", "rise_transition (del_1_3_3)",
                                    "cell_fall (del_1_3_3)", "fall_transition (del_1_3_3)"};
  size_t last = timing;
  for (const std::string &part : order) {
    size_t at = text.find(part, timing);
    ASSERT_NE(at, std::string::npos) << part;
    EXPECT_GT(at, last) << part;
    last = at;
  }
  EXPECT_EQ(count(text, "when :"), 1u);
}

TEST(LibertyWriter, NumbersKeepTenDigits) {
  Library library = madeUpLibrary();
  library.cells[0].pins[2].timings[0].cellRise->at(1, 1) = 123.4567891e-12;
  library.cells[0].pins[0].riseCapacitance = 2.345678901e-15;
  std::string text = writeLiberty(library);
  EXPECT_NE(text.find("0.1234567891,"), std::string::npos);
  EXPECT_NE(text.find("rise_capacitance : 0.002345678901;"), std::string::npos);
}

TEST(LibertyWriter, OpenStaReadsWithoutWarning) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("sta");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  writeFileAtomic(path, writeLiberty(madeUpLibrary()));
  ToolRun result = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                   std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
  EXPECT_NE(result.output.find("read without warnings"), std::string::npos) << result.output;
}

TEST(LibertyWriter, ReadCheckFailsOnAWarning) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("stawarning");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  // a related pin that the cell does not have draws a warning and no error from OpenSTA
  std::string text = writeLiberty(madeUpLibrary());
  writeFileAtomic(path, std::regex_replace(text, std::regex("related_pin : \"B\""), "related_pin : \"C\""));
  ToolRun result = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                   std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  EXPECT_EQ(result.status, 1) << result.output;
  EXPECT_NE(result.output.find("Warning"), std::string::npos) << result.output;
}

TEST(LibertyWriter, YosysReads) {
  ASSERT_TRUE(toolExists("yosys")) << "Yosys is not on PATH";
  ScratchFolder folder("yosys");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  writeFileAtomic(path, writeLiberty(madeUpLibrary()));
  ToolRun result = run("yosys -p 'read_liberty -lib " + path + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_EQ(result.output.find("ERROR"), std::string::npos) << result.output;
  EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
  EXPECT_NE(result.output.find("Imported 1 cell types"), std::string::npos) << result.output;
}

TEST(LibertyWriter, OpenStaSeesTheArcs) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("staarcs");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  writeFileAtomic(path, writeLiberty(madeUpLibrary()));
  writeFileAtomic(folder.file("report.tcl"), "read_liberty " + path +
                                                 "\nreport_lib_cell unceff_ss_n40C_1v28/made_nand2\n");
  ToolRun result = run("sta -no_init -no_splash -exit " + folder.file("report.tcl"));
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_EQ(count(result.output, " A -> Y"), 1u) << result.output;
  EXPECT_EQ(count(result.output, " B -> Y"), 1u) << result.output;
  EXPECT_EQ(count(result.output, "when B"), 1u) << result.output;
  EXPECT_NE(result.output.find("function=!(A*B)"), std::string::npos) << result.output;
}

TEST(LibertyWriter, NanInATableIsRefused) {
  Library library = madeUpLibrary();
  library.cells[0].pins[2].timings[0].fallTransition->at(2, 1) = std::nan("");
  std::string reason = failure([&] { writeLiberty(library); });
  for (const char *part : {"made_nand2", "pin Y", "A -> Y", "when B", "fall_transition"})
    EXPECT_NE(reason.find(part), std::string::npos) << part << ": " << reason;
}

TEST(LibertyWriter, NanInAPinCapacitanceIsRefused) {
  Library library = madeUpLibrary();
  library.cells[0].pins[1].fallCapacitance = std::nan("");
  std::string reason = failure([&] { writeLiberty(library); });
  EXPECT_NE(reason.find("pin B"), std::string::npos) << reason;
}

TEST(LibertyWriter, TimingWithoutTablesIsRefused) {
  Library library = madeUpLibrary();
  TimingGroup &timing = library.cells[0].pins[2].timings[1];
  timing.cellRise.reset();
  timing.riseTransition.reset();
  timing.cellFall.reset();
  EXPECT_NO_THROW(writeLiberty(library));
  timing.fallTransition.reset();
  std::string reason = failure([&] { writeLiberty(library); });
  for (const char *part : {"made_nand2", "pin Y", "B -> Y", "unconditional"})
    EXPECT_NE(reason.find(part), std::string::npos) << part << ": " << reason;
}

TEST(LibertyWriter, MisshapenTablesAreRefused) {
  Library library = madeUpLibrary();
  library.cells[0].pins[2].timings[0].cellRise->values.pop_back();
  EXPECT_NE(failure([&] { writeLiberty(library); }).find("cell_rise"), std::string::npos);

  library = madeUpLibrary();
  library.cells[0].pins[2].timings[0].riseTransition->index2 = {6e-15, 0.6e-15, 40e-15};
  EXPECT_NE(failure([&] { writeLiberty(library); }).find("rise_transition"), std::string::npos);
}

TEST(LibertyWriter, UnknownRelatedPinIsRefused) {
  Library library = madeUpLibrary();
  library.cells[0].pins[2].timings[1].relatedPin = "C";
  EXPECT_NE(failure([&] { writeLiberty(library); }).find("related_pin 'C'"), std::string::npos);
}

// receiver capacitance

TEST(LibertyWriter, ReceiverGroupOfAnInputPin) {
  std::string text = writeLiberty(withReceivers());
  EXPECT_NE(text.find("  lu_table_template (receiver_3) {\n"
                      "    variable_1 : input_net_transition;\n"
                      "    index_1 (\"0.012, 0.15, 1.8\");\n"
                      "  }\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("      fall_capacitance : 0.00227;\n"
                      "      receiver_capacitance () {\n"
                      "        receiver_capacitance1_rise (receiver_3) {\n"
                      "          index_1 (\"0.012, 0.15, 1.8\");\n"
                      "          values (\"0.0021, 0.0022, 0.0024\");\n"
                      "        }\n"
                      "        receiver_capacitance1_fall (receiver_3) {\n"
                      "          index_1 (\"0.012, 0.15, 1.8\");\n"
                      "          values (\"0.00215, 0.00225, 0.00245\");\n"
                      "        }\n"
                      "        receiver_capacitance2_rise (receiver_3) {\n"),
            std::string::npos)
      << text;
  EXPECT_EQ(count(text, "receiver_capacitance () {"), 1u);
  EXPECT_EQ(count(text, "receiver_capacitance2_fall (receiver_3)"), 1u);
}

TEST(LibertyWriter, ReceiverTablesOfAnArcAreCapacitances) {
  std::string text = writeLiberty(withReceivers());
  size_t timing = text.find("timing () {");
  size_t end = text.find("timing () {", timing + 1);
  std::string arc = text.substr(timing, end - timing);
  size_t fall = arc.find("fall_transition (del_1_3_3)");
  size_t receiver = arc.find("receiver_capacitance1_rise (del_1_3_3) {");
  ASSERT_NE(receiver, std::string::npos) << arc;
  EXPECT_GT(receiver, fall);
  // 2.1 fF plus 0.01 fF times (1 + row) (1 + 2 column), in pF
  EXPECT_NE(arc.find("values (\"0.00211, 0.00213, 0.00215\", \\", receiver), std::string::npos) << arc;
  EXPECT_EQ(count(arc, "receiver_capacitance2_fall (del_1_3_3)"), 1u);
  EXPECT_EQ(count(text, "receiver_capacitance1_rise (del_1_3_3)"), 1u);
}

TEST(LibertyWriter, ReceiverCapacitanceIsReadWithoutWarning) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ASSERT_TRUE(toolExists("yosys")) << "Yosys is not on PATH";
  ScratchFolder folder("receivers");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  writeFileAtomic(path, writeLiberty(withReceivers()));
  ToolRun sta = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                    std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  EXPECT_EQ(sta.status, 0) << sta.output;
  EXPECT_NE(sta.output.find("read without warnings"), std::string::npos) << sta.output;
  ToolRun yosys = run("yosys -p 'read_liberty -lib " + path + "'");
  EXPECT_EQ(yosys.status, 0) << yosys.output;
  EXPECT_EQ(yosys.output.find("ERROR"), std::string::npos) << yosys.output;
  EXPECT_EQ(yosys.output.find("Warning"), std::string::npos) << yosys.output;
}

TEST(LibertyWriter, ReadCheckSeesAMisshapenReceiverTable) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("receiverwarning");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  // one row short of its index draws OpenSTA's warning, so the receiver tables are read and not skipped
  std::string text = writeLiberty(withReceivers());
  size_t table = text.find("receiver_capacitance2_fall (del_1_3_3)");
  size_t values = text.find("values (", table);
  size_t end = text.find(");\n", values);
  text.replace(values, end + 2 - values, "values (\"0.002, 0.002, 0.002\", \"0.002, 0.002, 0.002\");");
  writeFileAtomic(path, text);
  ToolRun result = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                       std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  EXPECT_EQ(result.status, 1) << result.output << text.substr(table, 400);
  EXPECT_NE(result.output.find("receiver_capacitance2_fall"), std::string::npos) << result.output;
}

TEST(LibertyWriter, BadReceiverTablesAreRefused) {
  Library library = withReceivers();
  library.cells[0].pins[0].receivers[receiverSlot(2, false)]->values[1] = -1e-16;
  std::string reason = failure([&] { writeLiberty(library); });
  for (const char *part : {"pin A", "receiver_capacitance2_fall", "negative"})
    EXPECT_NE(reason.find(part), std::string::npos) << part << ": " << reason;

  library = withReceivers();
  library.cells[0].pins[0].receivers[receiverSlot(1, true)]->values.pop_back();
  EXPECT_NE(failure([&] { writeLiberty(library); }).find("receiver_capacitance1_rise"), std::string::npos);

  library = withReceivers();
  library.cells[0].pins[2].timings[0].receivers[receiverSlot(1, false)]->at(2, 2) = std::nan("");
  reason = failure([&] { writeLiberty(library); });
  for (const char *part : {"A -> Y", "receiver_capacitance1_fall"})
    EXPECT_NE(reason.find(part), std::string::npos) << part << ": " << reason;

  library = withReceivers();
  library.cells[0].pins[2].receivers = library.cells[0].pins[0].receivers;
  EXPECT_NE(failure([&] { writeLiberty(library); }).find("output pin holds receiver"), std::string::npos);
}
