#include "check/ac.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <sstream>
#include <string>

using namespace unceff;
using namespace unceff::test;

// decks, filled without running them

TEST(Decks, AcProbeOnInput) {
  std::string deck = acDeck(context(), {{"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "A1", 0.64, 1, 1e8, {{"Y", 3.7e-15}}, "Cin of A1");
  EXPECT_TRUE(hasLine(deck, "va1 a1 0 dc 0.64 ac 1")) << deck;
  EXPECT_TRUE(hasLine(deck, "va2 a2 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "cl_y y 0 3.7e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "ac dec 1 100000000 1000000000")) << deck;
  EXPECT_TRUE(hasLine(deck, "let current_imag = imag(-i(va1))")) << deck;
}

TEST(Decks, AcProbeOnOutputHasNoLoad) {
  std::string deck = acDeck(context(), {{"A1", 1.28}, {"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "Y", 0.64, 1, 1e8, {}, "Cp of Y");
  EXPECT_TRUE(hasLine(deck, "vy y 0 dc 0.64 ac 1")) << deck;
  EXPECT_EQ(deck.find("cl_y"), std::string::npos) << deck;
  EXPECT_NE(errorOf([] { acDeck(context(), {{"A1", 1.28}, {"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "Y", 0.64, 1, 1e8,
                                {{"Y", 1e-15}}, "Cp of Y"); })
                .find("cannot carry a load"),
            std::string::npos);
  EXPECT_NE(errorOf([] { acDeck(context(), {}, "Z", 0.64, 1, 1e8, {}, "nothing"); }).find("no signal pin Z"),
            std::string::npos);
  EXPECT_NE(errorOf([] { acDeck(context(), {{"A1", 1.28}}, "Y", 0.64, 1, 1e8, {}, "Cp of Y"); }).find("A2"),
            std::string::npos);
}

// the whole check on a scratch build, where it fails before any simulator would start

TEST_F(ScratchBuild, AcWithoutMiddlePointFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  CellGrid grid;
  grid.cell = kCell;
  grid.corner = "ss_n40C_1v28";
  grid.slews = {1e-11, 1e-10, 1e-9};
  grid.loads["Y"] = {0.5e-15, 5e-15, 50e-15};
  writeGrid(cellFolder("ss_n40C_1v28") + "/grid.toml", grid, "test_second.cpp");
  writeFigures(cellFolder("ss_n40C_1v28") + "/figures.csv", {cinFigure("rise", 1e-11, 0.5e-15, 1.5e-15)});
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check ac: " + kCell + ": "), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("no figures for"), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("slew 100 ps"), std::string::npos) << error.str();
  // buf_8 has no build here, and its failure is reported beside a22oi_1's
  EXPECT_NE(error.str().find("check ac: sky130_fd_sc_hd__buf_8: "), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("sky130_fd_sc_hd__buf_8.json"), std::string::npos) << error.str();
  EXPECT_EQ(error.str().find("sky130_fd_sc_hd__fa_1"), std::string::npos) << error.str();
  std::ostringstream adderOut, adderError;
  EXPECT_EQ(checkAcFullAdder(run, false, adderOut, adderError), 1);
  EXPECT_NE(adderError.str().find("check ac-fa_1: sky130_fd_sc_hd__fa_1: "), std::string::npos) << adderError.str();
  EXPECT_NE(adderError.str().find("sky130_fd_sc_hd__fa_1.json"), std::string::npos) << adderError.str();
}

namespace {

// fa_1 as far as check ac reads it before the middle point, with A to SUM in the state B=1 CIN=0 of the given sense
void writeAdder(const Run &run, const std::string &corner, const std::string &sense) {
  const std::string cell = "sky130_fd_sc_hd__fa_1";
  BuildPaths paths = run.paths(corner);
  CellView view;
  view.name = cell;
  view.netlist = cell + ".spice";
  view.area = 20.0192;
  view.ports = {{"A", "input", "signal"},   {"B", "input", "signal"},   {"CIN", "input", "signal"},
                {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"}, {"VPB", "inout", "power"},
                {"VPWR", "inout", "power"},  {"COUT", "output", "signal"}, {"SUM", "output", "signal"}};
  writeFileAtomic(paths.extract() + "/" + cell + ".json", toJson(view).dump(2) + "\n");
  writeFileAtomic(paths.extract() + "/" + cell + ".spice",
                  "* netlist not simulated here\n.subckt " + cell + " A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n");
  CellFunction function;
  function.cell = cell;
  function.inputs = {"A", "B", "CIN"};
  function.outputs = {"COUT", "SUM"};
  function.arcs = {Arc{"A", "SUM", sense, {SideState{{{"B", 1}, {"CIN", 0}}}}}};
  writeFileAtomic(paths.cell(cell) + "/function.json", toJson(function).dump(2) + "\n");
}

} // namespace

TEST_F(ScratchBuild, AcAdderRisingSumFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeAdder(run, "ss_n40C_1v28", "positive_unate");
  std::ostringstream out, error;
  EXPECT_EQ(checkAcFullAdder(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check ac-fa_1: sky130_fd_sc_hd__fa_1: A rise -> SUM rise [B=1 CIN=0]"), std::string::npos)
      << error.str();
  EXPECT_NE(error.str().find("wants SUM falling"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, AcAdderWithoutFiguresFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeAdder(run, "ss_n40C_1v28", "negative_unate");
  CellGrid grid;
  grid.cell = "sky130_fd_sc_hd__fa_1";
  grid.corner = "ss_n40C_1v28";
  grid.slews = {1e-11, 1e-10, 1e-9};
  grid.loads["COUT"] = {0.5e-15, 5e-15, 50e-15};
  grid.loads["SUM"] = {0.5e-15, 5e-15, 50e-15};
  writeGrid(cellFolderOf("ss_n40C_1v28", grid.cell) + "/grid.toml", grid, "test_ac.cpp");
  std::ostringstream out, error;
  EXPECT_EQ(checkAcFullAdder(run, false, out, error), 1);
  EXPECT_NE(error.str().find(cellFolderOf("ss_n40C_1v28", grid.cell) + "/figures.csv"), std::string::npos)
      << error.str();
  // the metered copy gives SUM a pair of its own
  std::string metered = readFile(cellFolderOf("ss_n40C_1v28", grid.cell) + "/metered.spice");
  EXPECT_NE(metered.find(" VPWR_COUT VGND_COUT VPWR_SUM VGND_SUM\n"), std::string::npos) << metered;
}

TEST_F(ScratchBuild, AcBufferFallingOutputFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeBuffer("ss_n40C_1v28", "negative_unate");
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check ac: sky130_fd_sc_hd__buf_8: A rise -> X fall"),
            std::string::npos)
      << error.str();
  EXPECT_NE(error.str().find("wants X rising"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, AcBufferWithoutGridFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeBuffer("ss_n40C_1v28", "positive_unate");
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find(cellFolderOf("ss_n40C_1v28", "sky130_fd_sc_hd__buf_8") + "/grid.toml"),
            std::string::npos)
      << error.str();
  EXPECT_EQ(error.str().find("wants X"), std::string::npos) << error.str();
}
