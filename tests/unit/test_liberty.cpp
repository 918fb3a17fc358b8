#include "characterise/bench.h"
#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <regex>
#include <set>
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

bool toolExists(const std::string &tool) { return run("command -v " + tool).status == 0; }

// tcl/read_check.tcl on one library, as the own checks run it
ToolRun readCheck(const std::string &path) {
  return run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" + std::string(UNCEFF_SOURCE_DIR) +
             "/tcl/read_check.tcl'");
}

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
  setDriverWaveforms(library, InputEdge(), baseSlewAxis(GridSettings(), library.corner));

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
  // the delay template and the ramp's driver_waveform_7_3, whose group holds an index_1 of its own
  EXPECT_EQ(count(text, "lu_table_template ("), 2u);
  EXPECT_EQ(count(text, "lu_table_template (del_1_3_3)"), 1u);
  EXPECT_EQ(count(text, "index_1 ("), 11u);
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
  ToolRun result = readCheck(path);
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
  ToolRun result = readCheck(path);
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
  ToolRun sta = readCheck(path);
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
  ToolRun result = readCheck(path);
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

// the input edge in the written library

namespace {

const std::string shapeCase = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/edge/gompertz.toml";

// A normalized_driver_waveform group as read back from Liberty text, in the text's own units
struct WrittenWaveform {
  std::string name, templateName;
  std::vector<double> slews, shares;
  std::vector<std::vector<double>> rows;
};

std::vector<double> numbersOf(const std::string &list, const std::string &where) {
  std::vector<double> values;
  for (const std::string &word : split(list, ','))
    values.push_back(parseNumber(trim(word), where));
  return values;
}

// The text from an opening brace to its own closing one
std::string groupBody(const std::string &text, size_t open) {
  int depth = 0;
  for (size_t at = open; at < text.size(); ++at) {
    depth += (text[at] == '{') - (text[at] == '}');
    if (depth == 0)
      return text.substr(open + 1, at - open - 1);
  }
  throw Error("a group opened at " + std::to_string(open) + " is never closed");
}

// Every normalized_driver_waveform of Liberty text, in the writer's layout or the kit's. A group that lacks a
// part is an Error.
std::vector<WrittenWaveform> writtenWaveforms(const std::string &text) {
  static const std::regex head("normalized_driver_waveform\\s*\\(\\s*\"?(\\w+)\"?\\s*\\)\\s*\\{");
  static const std::regex name("driver_waveform_name\\s*:\\s*\"([^\"]*)\"\\s*;");
  static const std::regex index1("index_1\\s*\\(\\s*\"([^\"]*)\"\\s*\\)\\s*;");
  static const std::regex index2("index_2\\s*\\(\\s*\"([^\"]*)\"\\s*\\)\\s*;");
  static const std::regex values("values\\s*\\(([^;]*)\\)\\s*;");
  static const std::regex row("\"([^\"]*)\"");
  std::vector<WrittenWaveform> found;
  for (std::sregex_iterator match(text.begin(), text.end(), head), end; match != end; ++match) {
    std::string body = groupBody(text, match->position(0) + match->length(0) - 1);
    std::smatch part;
    WrittenWaveform waveform;
    waveform.templateName = (*match)[1];
    if (!std::regex_search(body, part, name))
      throw Error("a normalized_driver_waveform has no driver_waveform_name");
    waveform.name = part[1];
    std::string where = "normalized_driver_waveform " + waveform.name;
    if (!std::regex_search(body, part, index1))
      throw Error(where + " has no index_1");
    waveform.slews = numbersOf(part[1], where + " index_1");
    if (!std::regex_search(body, part, index2))
      throw Error(where + " has no index_2");
    waveform.shares = numbersOf(part[1], where + " index_2");
    if (!std::regex_search(body, part, values))
      throw Error(where + " has no values");
    std::string rows = part[1];
    for (std::sregex_iterator each(rows.begin(), rows.end(), row); each != end; ++each)
      waveform.rows.push_back(numbersOf((*each)[1], where + " values"));
    found.push_back(waveform);
  }
  return found;
}

// driver_waveform_rise and driver_waveform_fall names, one entry a use
std::vector<std::string> waveformUses(const std::string &text) {
  static const std::regex use("driver_waveform_(rise|fall)\\s*:\\s*\"([^\"]*)\"\\s*;");
  std::vector<std::string> names;
  for (std::sregex_iterator match(text.begin(), text.end(), use), end; match != end; ++match)
    names.push_back((*match)[2]);
  return names;
}

// Names that a cell uses and no normalized_driver_waveform of the text defines
std::set<std::string> undefinedWaveforms(const std::string &text) {
  std::set<std::string> defined, missing;
  for (const WrittenWaveform &waveform : writtenWaveforms(text))
    defined.insert(waveform.name);
  for (const std::string &name : waveformUses(text))
    if (!defined.count(name))
      missing.insert(name);
  return missing;
}

InputEdge shapeEdge() {
  InputEdge edge;
  edge.kind = InputEdge::Kind::driver;
  edge.shape = readShape(shapeCase);
  return edge;
}

Library libraryWithEdge(const InputEdge &edge, const std::string &corner) {
  Library library = madeUpLibrary();
  library.name = "unceff_" + corner;
  library.corner = readHeader(kitLiberty(corner));
  setDriverWaveforms(library, edge, baseSlewAxis(GridSettings(), library.corner));
  return library;
}

// Time between two shares of a row, by linear interpolation as a PWL source runs it
double rowTime(const std::vector<double> &shares, const std::vector<double> &times, double share) {
  for (size_t k = 1; k < shares.size(); ++k)
    if (share <= shares[k])
      return times[k - 1] + (times[k] - times[k - 1]) * (share - shares[k - 1]) / (shares[k] - shares[k - 1]);
  return NAN;
}

// Ten significant digits of the written text, on a figure of about one unit
constexpr double printed = 1e-8;

} // namespace

TEST(DriverWaveform, RampInTheKitsForm) {
  std::string text = writeLiberty(madeUpLibrary());
  EXPECT_NE(text.find("  lu_table_template (driver_waveform_7_3) {\n    variable_1 : input_net_transition;\n"
                      "    variable_2 : normalized_voltage;\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  normalized_driver_waveform (driver_waveform_7_3) {\n    driver_waveform_name : \"ramp\";\n"),
            std::string::npos);
  EXPECT_NE(text.find("    area : 3.7536;\n    driver_waveform_rise : \"ramp\";\n"
                      "    driver_waveform_fall : \"ramp\";\n"),
            std::string::npos);

  std::vector<WrittenWaveform> ours = writtenWaveforms(text);
  ASSERT_EQ(ours.size(), 1u);
  EXPECT_EQ(ours[0].shares, (std::vector<double>{0, 0.5, 1}));
  ASSERT_EQ(ours[0].slews.size(), 7u);
  EXPECT_DOUBLE_EQ(ours[0].slews.front(), 0.01);
  EXPECT_DOUBLE_EQ(ours[0].slews.back(), 5);

  // the kit's ramp rows at the two slews its axis shares with ours (0.01 and 5 ns), to the kit's eight digits
  std::vector<WrittenWaveform> kit = writtenWaveforms(readFile(kitLiberty("ss_n40C_1v28")));
  ASSERT_EQ(kit.size(), 1u);
  EXPECT_EQ(kit[0].name, "ramp");
  EXPECT_EQ(kit[0].shares, ours[0].shares);
  for (auto [our, their] : {std::pair<size_t, size_t>{0, 0}, {6, 7}}) {
    ASSERT_DOUBLE_EQ(ours[0].slews[our], kit[0].slews[their]);
    for (size_t k = 0; k < 3; ++k)
      EXPECT_NEAR(ours[0].rows[our][k], kit[0].rows[their][k], 1e-7 * (1 + kit[0].rows[their][k])) << our << " " << k;
  }
}

// Design review finding 22: the bench's PWL, the written waveform and the shape file are the same numbers, each row
// divided by its slew and shifted by its first time.
TEST(DriverWaveform, BenchLibertyAndShapeFileAgree) {
  InputEdge edge = shapeEdge();
  const std::vector<EdgePoint> &file = edge.shape.points;
  ASSERT_EQ(file.size(), 17u);
  for (const std::string &cornerName : {std::string("ss_n40C_1v28"), std::string("tt_025C_1v80")}) {
    Library library = libraryWithEdge(edge, cornerName);
    const Corner &corner = library.corner;
    std::vector<double> axis = baseSlewAxis(GridSettings(), corner);
    std::string text = writeLiberty(library);

    std::vector<WrittenWaveform> written = writtenWaveforms(text);
    ASSERT_EQ(written.size(), 1u) << cornerName;
    const WrittenWaveform &waveform = written[0];
    EXPECT_EQ(waveform.name, "unceff_inv_1_edge");
    ASSERT_EQ(waveform.slews.size(), axis.size());
    ASSERT_EQ(waveform.shares.size(), file.size());
    ASSERT_EQ(waveform.rows.size(), axis.size());

    for (size_t row = 0; row < axis.size(); ++row) {
      double slew = waveform.slews[row];
      EXPECT_NEAR(slew * corner.timeScale / axis[row], 1, printed);
      ASSERT_EQ(waveform.rows[row].size(), file.size());
      for (bool rises : {true, false}) {
        auto volts = edgeVolts(edge, corner, rises, axis[row], 2e-9);
        ASSERT_EQ(volts.size(), file.size());
        for (size_t k = 0; k < file.size(); ++k) {
          std::string at = cornerName + " row " + std::to_string(row) + " point " + std::to_string(k) +
                           (rises ? " rising" : " falling");
          double fromFile = file[k].time - file.front().time;
          double fromLiberty = waveform.rows[row][k] / slew;
          double fromBench = (volts[k].first - volts.front().first) / axis[row];
          EXPECT_NEAR(fromLiberty, fromFile, printed * (1 + fromFile)) << at;
          EXPECT_NEAR(fromBench, fromFile, printed * (1 + fromFile)) << at;

          double share = volts[k].second / corner.voltage;
          EXPECT_NEAR(rises ? share : 1 - share, file[k].share, 1e-12) << at;
          EXPECT_NEAR(waveform.shares[k], file[k].share, 1e-12) << at;
        }
      }
      // the slew thresholds of the row are exactly one slew apart
      std::vector<double> times = waveform.rows[row];
      EXPECT_NEAR(rowTime(waveform.shares, times, 0.8) - rowTime(waveform.shares, times, 0.2), slew, printed * slew);
    }
    for (const std::string &name : waveformUses(text))
      EXPECT_EQ(name, waveform.name);
  }
}

TEST(DriverWaveform, EveryNameTheCellsUseIsDefined) {
  Library twoCells = libraryWithEdge(shapeEdge(), "ss_n40C_1v28");
  twoCells.cells.push_back(twoCells.cells[0]);
  twoCells.cells[1].name = "made_nand2_copy";
  Library split = madeUpLibrary();
  split.corner.slewLowerRise = 0.1;
  split.corner.slewUpperRise = 0.9;
  setDriverWaveforms(split, shapeEdge(), baseSlewAxis(GridSettings(), split.corner));

  for (const Library &library : {madeUpLibrary(), twoCells, split}) {
    std::string text = writeLiberty(library);
    EXPECT_EQ(waveformUses(text).size(), 2 * library.cells.size()) << library.name;
    EXPECT_TRUE(undefinedWaveforms(text).empty()) << library.name;

    // OpenSTA reads a name that is defined nowhere without a warning, so the test itself must see it
    std::string renamed =
        std::regex_replace(text, std::regex("driver_waveform_fall : \""), "driver_waveform_fall : \"x");
    EXPECT_EQ(undefinedWaveforms(renamed), std::set<std::string>{"x" + library.waveformFall}) << library.name;
  }
}

TEST(DriverWaveform, GarbledWaveformTextFails) {
  std::string text = writeLiberty(libraryWithEdge(shapeEdge(), "ss_n40C_1v28"));
  std::string noName = std::regex_replace(text, std::regex("driver_waveform_name : [^;]*;"), "");
  EXPECT_NE(failure([&] { writtenWaveforms(noName); }).find("no driver_waveform_name"), std::string::npos);
  std::string letters = std::regex_replace(text, std::regex("index_2 \\(\"0, "), "index_2 (\"zero, ");
  EXPECT_NE(failure([&] { writtenWaveforms(letters); }).find("index_2"), std::string::npos);
  std::string cut = text.substr(0, text.find("driver_waveform_name"));
  EXPECT_NE(failure([&] { writtenWaveforms(cut); }).find("never closed"), std::string::npos);
}

TEST(DriverWaveform, UnequalThresholdsGiveOneWaveformForEachEdge) {
  // wider thresholds on either edge, in both orders
  for (bool widerRise : {true, false}) {
    Library library = madeUpLibrary();
    Corner &corner = library.corner;
    (widerRise ? corner.slewLowerRise : corner.slewLowerFall) = 0.1;
    (widerRise ? corner.slewUpperRise : corner.slewUpperFall) = 0.9;
    setDriverWaveforms(library, shapeEdge(), baseSlewAxis(GridSettings(), corner));
    ASSERT_EQ(library.waveforms.size(), 2u);
    EXPECT_EQ(library.waveformRise, "unceff_inv_1_edge_rise");
    EXPECT_EQ(library.waveformFall, "unceff_inv_1_edge_fall");

    std::string text = writeLiberty(library);
    std::vector<WrittenWaveform> written = writtenWaveforms(text);
    ASSERT_EQ(written.size(), 2u);
    for (const WrittenWaveform &waveform : written) {
      bool rises = waveform.name == library.waveformRise;
      // a falling input passes the upper threshold first, which is share 1 - upper of the swing
      double first = rises ? corner.slewLowerRise : 1 - corner.slewUpperFall;
      double second = rises ? corner.slewUpperRise : 1 - corner.slewLowerFall;
      for (size_t row = 0; row < waveform.rows.size(); ++row) {
        double span = rowTime(waveform.shares, waveform.rows[row], second) -
                      rowTime(waveform.shares, waveform.rows[row], first);
        EXPECT_NEAR(span, waveform.slews[row], printed * waveform.slews[row]) << waveform.name << " " << row;
      }
    }
  }
}

TEST(DriverWaveform, ToolsReadTheDriverEdge) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ASSERT_TRUE(toolExists("yosys")) << "Yosys is not on PATH";
  for (const std::string &corner : {std::string("ss_n40C_1v28"), std::string("tt_025C_1v80")}) {
    ScratchFolder folder("driver_" + corner);
    std::string path = folder.file("unceff_" + corner + ".lib");
    writeFileAtomic(path, writeLiberty(libraryWithEdge(shapeEdge(), corner)));
    ToolRun sta = readCheck(path);
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_NE(sta.output.find("read without warnings"), std::string::npos) << sta.output;
    ToolRun yosys = run("yosys -p 'read_liberty -lib " + path + "'");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_EQ(yosys.output.find("Warning"), std::string::npos) << yosys.output;
  }
}

TEST(DriverWaveform, ReadCheckSeesAMisshapenWaveform) {
  ASSERT_TRUE(toolExists("sta")) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("driver_short_row");
  std::string path = folder.file("unceff_ss_n40C_1v28.lib");
  std::string text = writeLiberty(libraryWithEdge(shapeEdge(), "ss_n40C_1v28"));
  // the last time of the first row left out
  std::string cut = std::regex_replace(text, std::regex("(values \\(\"[^\"]*), [0-9.e-]+\""), "$1\"",
                                       std::regex_constants::format_first_only);
  ASSERT_NE(cut, text);
  writeFileAtomic(path, cut);
  ToolRun sta = readCheck(path);
  EXPECT_EQ(sta.status, 1) << sta.output;
}

TEST(DriverWaveform, BadWaveformsAreRefused) {
  auto refused = [](const std::function<void(Library &)> &change, const std::string &says) {
    Library library = libraryWithEdge(shapeEdge(), "ss_n40C_1v28");
    change(library);
    std::string reason = failure([&] { writeLiberty(library); });
    EXPECT_NE(reason.find(says), std::string::npos) << says << ": " << reason;
  };
  refused([](Library &library) { library.waveforms.clear(); }, "has no normalized_driver_waveform");
  refused([](Library &library) { library.waveformRise = "ramp"; }, "driver_waveform_rise 'ramp' names no");
  refused([](Library &library) { library.waveformFall = ""; }, "driver_waveform_fall '' names no");
  refused([](Library &library) { library.waveforms.push_back(library.waveforms[0]); }, "defined twice");
  refused([](Library &library) { library.waveforms[0].name = "say \"ramp\""; }, "quote");
  refused([](Library &library) { library.waveforms[0].times.pop_back(); }, "6 rows of values for 7 slews");
  refused([](Library &library) { library.waveforms[0].times[3].pop_back(); }, "row 4: 16 times for 17 shares");
  refused([](Library &library) { library.waveforms[0].times[2][0] = 1e-15; }, "row 3: the edge does not start");
  refused([](Library &library) { std::swap(library.waveforms[0].times[1][5], library.waveforms[0].times[1][6]); },
          "row 2: the times do not rise");
  refused([](Library &library) { library.waveforms[0].times[6][9] = std::nan(""); }, "not a finite number");
  refused([](Library &library) { library.waveforms[0].shares.front() = 0.001; }, "does not run from share 0");
  refused([](Library &library) { library.waveforms[0].shares.back() = 0.999; }, "does not run from share 0");
  refused([](Library &library) { std::swap(library.waveforms[0].shares[3], library.waveforms[0].shares[4]); },
          "index_2 does not rise");
  refused([](Library &library) { library.waveforms[0].slews[0] = 0; }, "index_1 is not positive slews");
  refused([](Library &library) { std::swap(library.waveforms[0].slews[2], library.waveforms[0].slews[3]); },
          "index_1 is not positive slews");
}

TEST(DriverWaveform, ThresholdsThatAlmostMirrorGiveOneWaveform) {
  // rows that differ by 1e-9 of their length are one waveform, and by 1e-7 two
  for (auto [offset, groups] : {std::pair<double, size_t>{1e-12, 1}, {1e-7, 2}}) {
    Library library = madeUpLibrary();
    library.corner.slewLowerRise = 0.2 + offset;
    setDriverWaveforms(library, shapeEdge(), baseSlewAxis(GridSettings(), library.corner));
    EXPECT_EQ(library.waveforms.size(), groups) << offset;
    EXPECT_NO_THROW(writeLiberty(library));
  }
}
