// C_out of timing groups
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>

#include "characterise/characterise.h"
#include "characterise/measure.h"
#include "characterise/run.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/hash.h"
#include "spice/runner.h"
#include "test_support.h"

using namespace vorcc;
namespace fs = std::filesystem;
using vorcc::testing::errorOf;

namespace {

// One AC run's table: the frequency, then the real and imaginary parts of each current
spice::Waveform acWave(double frequency, double real, double imaginary) {
  spice::Waveform wave;
  wave.names = {"i(Vac_X)", "i(Vac_X)"};
  wave.time = {frequency};
  wave.columns = {{real}, {imaginary}};
  return wave;
}

// A made-up cell run with one output X and the C_out results of final states
characterise::CellRun runWith(const std::vector<std::tuple<std::string, std::string, double>>& points) {
  characterise::CellRun run;
  spice::Batch batch;
  for (const auto& [id, analysis, value] : points) {
    spice::Point point;
    point.id = id;
    point.analysis = analysis;
    batch.points.push_back(point);
    batch.results.push_back(analysis == "op" ? boost::json::object{{"current", value}}
                                             : boost::json::object{{"capacitance", value}});
  }
  run.outputAc.push_back(batch);
  return run;
}

}  // namespace

TEST(OutputCapacitance, AcRunAgainstHandCalculation) {
  // 10 fF at 0.5 GHz draws -j 2 pi f C = -3.1416e-5 A per volt into the source's positive node
  std::cout << "C_out of a 10 fF capacitor beside a 1 kohm resistor from its AC current\n";
  double value = characterise::acCapacitance(acWave(0.5e9, -1e-3, -3.14159265e-5), "Vac_X", 0.5e9);
  EXPECT_NEAR(value, 10e-15, 1e-20);
  EXPECT_LT(characterise::acCapacitance(acWave(0.5e9, 0, 3e-5), "Vac_X", 0.5e9), 0);
}

TEST(OutputCapacitance, GarbledAcRunsFail) {
  std::cout << "refusing AC runs without the source, its imaginary part, or at another frequency\n";
  auto wave = acWave(0.5e9, -1e-3, -3e-5);
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(wave, "Vac_Y", 0.5e9); }).find("no current"), std::string::npos);
  auto real = wave;
  real.names = {"i(Vac_X)"};
  real.columns = {{-1e-3}};
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(real, "Vac_X", 0.5e9); }).find("imaginary"), std::string::npos);
  auto two = wave;
  two.time = {0.5e9, 1e9};
  two.columns = {{-1e-3, -1e-3}, {-3e-5, -6e-5}};
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(two, "Vac_X", 0.5e9); }).find("not one"), std::string::npos);
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(wave, "Vac_X", 0.51e9); }).find("not"), std::string::npos);
  auto nan = acWave(0.5e9, -1e-3, std::nan(""));
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(nan, "Vac_X", 0.5e9); }).find("finite"), std::string::npos);
  EXPECT_NE(errorOf([&] { characterise::acCapacitance(wave, "Vac_X", 0); }).find("positive frequency"), std::string::npos);
}

TEST(OutputCapacitance, MeanOverOutputVoltages) {
  std::cout << "C_out as the mean over the output voltages, refusing a value that is not positive\n";
  EXPECT_DOUBLE_EQ(characterise::meanOutputCapacitance({1e-15, 3e-15, 2e-15}, "case"), 2e-15);
  EXPECT_DOUBLE_EQ(characterise::meanOutputCapacitance({1e-21}, "case"), 1e-21);
  EXPECT_NE(errorOf([] { characterise::meanOutputCapacitance({}, "case"); }).find("no C_out step"), std::string::npos);
  for (double bad : {0.0, -1e-18, std::nan(""), HUGE_VAL})
    EXPECT_NE(errorOf([&] { characterise::meanOutputCapacitance({2e-15, bad}, "case"); }).find("C_out of"),
              std::string::npos)
        << bad;
}

TEST(OutputCapacitance, GateNodesOfASubckt) {
  std::cout << "gate nets of a subckt, each piece of an extracted net taken once\n";
  const std::string text =
      "* two cells\n.subckt other A Y\nX9 Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
      ".subckt cell A B Q VGND VNB VPB VPWR\n"
      "X1 Q.n1 N.t5 VPWR.t4 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
      "X2 Q.n0 N.t3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "X3 N.t1 A VGND VNB\n+ sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "R1 N.t1 N.t3 10\nC1 N.t1 VGND 1f\n.ends\n";
  EXPECT_EQ(characterise::gateNodes(text, "cell"), (std::vector<std::string>{"N.t5", "A"}));
  EXPECT_EQ(characterise::gateNodes(text, "other"), (std::vector<std::string>{"Z"}));
  EXPECT_NE(errorOf([&] { characterise::gateNodes(text, "nocell"); }).find("no subckt"), std::string::npos);
  EXPECT_NE(errorOf([] { characterise::gateNodes(".subckt cell A\nR1 A B 1\n.ends\n", "cell"); }).find("no transistor"),
            std::string::npos);

  std::cout << "the output stage input of the kit's sdfrtp_1 is among its gate nets\n";
  std::string kit = spice::readText(vorcc::testing::kitSchematic());
  auto nodes = characterise::gateNodes(kit, "sky130_fd_sc_hd__sdfrtp_1");
  EXPECT_NE(std::find(nodes.begin(), nodes.end(), "a_1767_21#"), nodes.end());
}

TEST(OutputCapacitance, DirectionOfTheDcCurrent) {
  characterise::Settings settings;
  settings.outputAcSteps = 2;
  std::cout << "a rising edge's output must source more than 1 uA at VDD/2, a falling edge's sink it\n";
  for (const auto& [edge, current, passes] :
       std::vector<std::tuple<std::string, double, bool>>{{"rise", 1.01e-6, true}, {"rise", 0.99e-6, false},
                                                          {"rise", -2e-3, false}, {"fall", -1.01e-6, true},
                                                          {"fall", -0.99e-6, false}, {"fall", 2e-3, false}}) {
    auto run = runWith({{"dc-X-A-" + edge, "op", current}, {"ac0-X-A-" + edge, "ac", 2e-15},
                        {"ac1-X-A-" + edge, "ac", 4e-15}});
    std::string message = errorOf([&] { characterise::readOutputCapacitance(run, settings); });
    EXPECT_EQ(message.empty(), passes) << edge << " " << current << ": " << message;
    if (passes) {
      EXPECT_NEAR(run.outputCapacitance.at("X-A-" + edge), 3e-3, 1e-12);
    }
  }
}

TEST(OutputCapacitance, MissingResultsFailTheCell) {
  characterise::Settings settings;
  settings.outputAcSteps = 2;
  std::cout << "refusing C_out runs with a step, the DC run or a figure missing\n";
  auto oneStep = runWith({{"dc-X-A-rise", "op", 1e-3}, {"ac0-X-A-rise", "ac", 2e-15}});
  EXPECT_NE(errorOf([&] { characterise::readOutputCapacitance(oneStep, settings); }).find("1 of 2 steps"),
            std::string::npos);
  auto noDc = runWith({{"ac0-X-A-rise", "ac", 2e-15}, {"ac1-X-A-rise", "ac", 2e-15}});
  EXPECT_NE(errorOf([&] { characterise::readOutputCapacitance(noDc, settings); }).find("no DC run"), std::string::npos);
  auto short_ = runWith({{"dc-X-A-rise", "op", 1e-3}, {"ac0-X-A-rise", "ac", 2e-15}, {"ac1-X-A-rise", "ac", 2e-15}});
  short_.outputAc[0].results.pop_back();
  EXPECT_NE(errorOf([&] { characterise::readOutputCapacitance(short_, settings); }).find("too few"), std::string::npos);
  auto garbled = runWith({{"dc-X-A-rise", "op", 1e-3}, {"ac0-X-A-rise", "ac", 2e-15}, {"ac1-X-A-rise", "ac", 2e-15}});
  garbled.outputAc[0].results[2] = boost::json::object{{"capacitance", "2f"}};
  EXPECT_NE(errorOf([&] { characterise::readOutputCapacitance(garbled, settings); }).find("has no capacitance"),
            std::string::npos);
}

TEST(OutputCapacitance, GroupMeanOverItsStates) {
  std::cout << "a group's C_out is the mean over the cases of its states, by output edge\n";
  characterise::CellSpec cell;
  cell.name = "cell";
  cell.inputs = {"A", "B"};
  characterise::Arc arc{"A", "Y", characterise::Sense::positive, {{{"B", false}}, {{"B", true}}}, {}};
  arc.cases = {{{{"B", false}}, true, true, 0},
               {{{"B", false}}, false, false, 0},
               {{{"B", true}}, true, true, 1},
               {{{"B", true}}, false, false, 1}};
  std::map<std::string, double> perState = {{"Y-A&!B-rise", 0.002}, {"Y-!A&!B-fall", 0.004},
                                            {"Y-A&B-rise", 0.006},   {"Y-!A&B-fall", 0.010}};
  characterise::ArcResult result;
  result.arc = arc;
  result.all.states = {0, 1};
  characterise::GroupTables second;
  second.states = {1};
  result.groups = {second};
  characterise::addOutputCapacitance(result, cell, perState);
  EXPECT_NEAR(result.all.outputCapacitanceRise, 0.004, 1e-15);
  EXPECT_NEAR(result.all.outputCapacitanceFall, 0.007, 1e-15);
  EXPECT_NEAR(result.groups[0].outputCapacitanceRise, 0.006, 1e-15);
  EXPECT_NEAR(result.groups[0].outputCapacitanceFall, 0.010, 1e-15);

  perState.erase("Y-!A&B-fall");
  EXPECT_NE(errorOf([&] { characterise::addOutputCapacitance(result, cell, perState); }).find("no C_out of Y-!A&B-fall"),
            std::string::npos);
}

TEST(OutputCapacitance, WrittenReadBackAndRequired) {
  std::cout << "writing C_out into a timing group and reading it back in pF\n";
  liberty::Table2 delay = vorcc::testing::smallDelayTable();
  liberty::CcsTable vectors = vorcc::testing::vectorsOn(delay);
  liberty::ArcData arc{"A", "positive_unate", "", "", delay, delay, delay, delay, vectors, vectors};
  arc.outputCapacitanceRise = 0.0114;
  arc.outputCapacitanceFall = 0.0147;
  liberty::CellData cell;
  cell.name = "cell";
  cell.area = 1;
  cell.leakage = {{"A", 1.0}, {"!A", 2.0}};
  cell.inputs.push_back({"A", 0.002, 0.002, std::nullopt});
  liberty::OutputPinData output;
  output.name = "X";
  output.function = "A";
  output.arcs = {arc};
  cell.outputs = {output};
  liberty::HeaderInfo header;
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"}) header.voltageMaps.push_back({supply, 1.8});
  std::string text = liberty::writeCell(cell, header);
  auto library = liberty::readLibraryText(vorcc::testing::smallLibrary("case", text), "case", {"cell"});
  const auto& read = library.cells.at(0).arcs.at(0);
  ASSERT_TRUE(read.outputCapacitanceRise && read.outputCapacitanceFall);
  EXPECT_DOUBLE_EQ(*read.outputCapacitanceRise, 0.0114);
  EXPECT_DOUBLE_EQ(*read.outputCapacitanceFall, 0.0147);

  std::cout << "a group with vectors of an edge and no positive C_out of it is refused\n";
  EXPECT_TRUE(errorOf([&] { characterise::requireOutputCapacitance(arc, "group"); }).empty());
  for (auto drop : {0, 1, 2}) {
    liberty::ArcData missing = arc;
    if (drop == 0) missing.outputCapacitanceRise.reset();
    if (drop == 1) missing.outputCapacitanceFall = 0.0;
    if (drop == 2) missing.outputCapacitanceFall = std::nan("");
    EXPECT_NE(errorOf([&] { characterise::requireOutputCapacitance(missing, "group"); }).find("without a positive C_out"),
              std::string::npos)
        << drop;
  }
  liberty::ArcData fallOnly = arc;
  fallOnly.currentRise = {};
  fallOnly.outputCapacitanceRise.reset();
  EXPECT_TRUE(errorOf([&] { characterise::requireOutputCapacitance(fallOnly, "group"); }).empty());
}

// The second computation: the output forced from rail to rail by a 1 ns ramp
// and back, the input at the edge's final level. The on transistor's current
// depends on the output voltage alone and cancels between the two ramps, so
// half the difference of their charges is the output's own charge over the
// swing. Rise and fall of clkbuf_8 differ by a quarter, so 5% catches a
// swapped edge as well as a factor of 2.
TEST(OutputCapacitance, MatchesFullSwingChargeOnClkbuf8) {
  std::string missing = vorcc::testing::missingTools();
  if (!missing.empty()) FAIL() << missing;
  const char* cellName = "sky130_fd_sc_hd__clkbuf_8";
  fs::path folder = vorcc::testing::freshRunFolder();
  fs::create_directories(folder / "netlists");
  fs::copy_file(vorcc::testing::kitSchematic(), folder / "netlists" / (std::string(cellName) + ".spice"));
  auto settings =
      vorcc::testing::smallSettings(fs::path(VORCC_SOURCE_DIR) / "cells", folder, {{0.05, 0.2}, {0.002, 0.01}});
  settings.passes = 0;
  std::cout << "C_out of " << cellName << " by the characteriser's AC runs\n";
  auto results = characterise::characterise({cellName}, settings);
  ASSERT_EQ(results.size(), 1u);
  ASSERT_TRUE(results[0].failure.empty()) << results[0].failure;
  double acRise = results[0].arcs.at(0).all.outputCapacitanceRise;
  double acFall = results[0].arcs.at(0).all.outputCapacitanceFall;
  std::cout << "  AC: rise " << acRise * 1e3 << " fF, fall " << acFall * 1e3 << " fF\n";

  const double vdd = settings.setup.vdd, ramp = 1e-9;
  spice::Batch batch;
  batch.name = "charge";
  batch.netlist = folder / "netlists" / (std::string(cellName) + ".spice");
  batch.circuit = "* full-swing charge of an output\n.include {{netlist}}\n{{params}}\n"
                  "Vin A 0 dc {input}\nVforce X 0 pwl(0 {v0} 100p {v0} {100p+ramp} {v1})\n"
                  "Vvpwr VPWR 0 1.8\nVvpb VPB 0 1.8\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
                  "Xdut A VGND VNB VPB VPWR X " + std::string(cellName) + "\n";
  for (bool high : {true, false})
    for (bool up : {true, false}) {
      spice::Point point;
      point.id = std::string(high ? "high" : "low") + (up ? "-up" : "-down");
      point.params = {{"input", high ? vdd : 0}, {"v0", up ? 0 : vdd}, {"v1", up ? vdd : 0},
                      {"ramp", ramp}, {"tstep", ramp / 1000}, {"tstop", 100e-12 + ramp}};
      point.vectors = {"i(Vforce)"};
      batch.points.push_back(point);
    }
  batch.measure = [](const spice::Point& point, const spice::Waveform& wave) {
    const auto& current = wave.column("i(Vforce)");
    std::vector<double> into(current.size());
    for (size_t i = 0; i < current.size(); ++i) into[i] = -current[i];
    double from = 100e-12, to = point.params.at("tstop");
    return boost::json::object{{"charge", characterise::integrate(wave.time, into, from, to)}};
  };
  spice::Runner runner(settings.setup, settings.decks, folder / "runs-charge", folder / "cache-charge", 2);
  runner.run({&batch});
  auto charge = [&](size_t p) { return batch.results.at(p).at("charge").as_double(); };
  double chargeRise = (charge(0) - charge(1)) / 2 / vdd * 1e12;
  double chargeFall = (charge(2) - charge(3)) / 2 / vdd * 1e12;
  std::cout << "  charge: rise " << chargeRise * 1e3 << " fF, fall " << chargeFall * 1e3 << " fF\n";

  EXPECT_NEAR(acRise, chargeRise, 0.05 * chargeRise);
  EXPECT_NEAR(acFall, chargeFall, 0.05 * chargeFall);
  EXPECT_GT(acFall, acRise);
  EXPECT_GT(chargeFall, chargeRise);
}
