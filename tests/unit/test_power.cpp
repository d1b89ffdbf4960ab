// Internal power bench tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <regex>
#include <sstream>

#include "characterise/power.h"
#include "common/error.h"
#include "liberty/reader.h"
#include "spice/hash.h"
#include "spice/runner.h"
#include "spice/template.h"
#include "test_support.h"

using namespace vorcc;
using namespace vorcc::characterise;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(VORCC_SOURCE_DIR) / "tests/cases/power";

// The case tables: 0.01 + 0.02 s + 0.3 l + 0.4 s l pJ plus each table's offset
double caseTable(double slew, double load, double offset) {
  return 0.01 + 0.02 * slew + 0.3 * load + 0.4 * slew * load + offset;
}

const liberty::CellModel& caseCell() {
  static liberty::LibraryModel library = liberty::readLibrary(cases / "power_case.lib");
  return library.cell("case_half_adder");
}

CellSpec caseSpec() {
  CellSpec spec;
  spec.name = "case_half_adder";
  spec.inputs = {"A", "B"};
  spec.outputs = {{"CO", Function("A&B"), std::nullopt}, {"S", Function("A^B"), std::nullopt}};
  return spec;
}

// An event of the case cell with its energy in fJ
EventEnergy caseEvent(const std::string& pin, std::map<std::string, bool> side, bool rising,
                      std::vector<OutputMove> moves, double slew, std::map<std::string, double> loads,
                      double energyFj) {
  return {{pin, std::move(side), rising, std::nullopt, std::move(moves)}, {pin, slew, std::move(loads)},
          energyFj * 1e-15, 1e-9};
}

fs::path writeCase(const std::string& name, const std::string& text) {
  fs::path folder = fs::path(VORCC_SOURCE_DIR) / "build/test-runs/power";
  fs::create_directories(folder);
  std::ofstream(folder / name) << text;
  return folder / name;
}

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

}

TEST(PowerReader, ReadsEveryGroupInPicojoules) {
  const auto& cell = caseCell();
  std::cout << "power: " << cell.power.size() << " internal_power groups of case_half_adder\n";
  ASSERT_EQ(cell.power.size(), 4u);
  const auto& input = cell.power[0];
  EXPECT_EQ(input.pin, "B");
  EXPECT_TRUE(input.relatedPin.empty());
  ASSERT_TRUE(input.inputRise && input.inputFall);
  EXPECT_FALSE(input.rise || input.fall);
  EXPECT_NEAR(input.inputRise->lookup(0.1), 0.005, 1e-15);
  const auto& carry = cell.power[1];
  EXPECT_EQ(carry.pin, "CO");
  EXPECT_EQ(carry.relatedPin, "A");
  ASSERT_TRUE(carry.rise && carry.fall);
  EXPECT_NEAR(carry.rise->lookup(1, 0.1), caseTable(1, 0.1, 0), 1e-12);
  EXPECT_NEAR(carry.fall->lookup(0.01, 0.001), caseTable(0.01, 0.001, 0.05), 1e-12);
  EXPECT_EQ(cell.power[2].when, "B");
  EXPECT_EQ(cell.power[3].when, "!B");

  // Capacitance in fF gives energy in fJ
  std::string text = spice::readText(cases / "power_case.lib");
  auto femto = liberty::readLibraryText(replaceOnce(text, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"),
                                        "power_case.lib");
  std::cout << "power: with capacitance in fF the energy unit is " << femto.energyUnitPj << " pJ\n";
  EXPECT_NEAR(femto.energyUnitPj, 1e-3, 1e-18);
  EXPECT_NEAR(femto.cell("case_half_adder").power[1].rise->values[2][2], 1e-4, 1e-15);
  auto milli = liberty::readLibraryText(replaceOnce(text, "voltage_unit : \"1V\";", "voltage_unit : \"1mV\";"),
                                        "power_case.lib");
  EXPECT_NEAR(milli.energyUnitPj, 1e-6, 1e-21);
}

TEST(PowerReader, GroupItCannotReadFailsWithLine) {
  std::string text = spice::readText(cases / "power_case.lib");
  auto rejected = [&](const std::string& changed, const std::string& anchor) {
    std::string message = vorcc::testing::errorOf([&] { liberty::readLibraryText(changed, "power_case.lib"); });
    std::cout << "  rejected: " << message << "\n";
    EXPECT_NE(message.find("power_case.lib:" + std::to_string(vorcc::testing::lineOf(changed, anchor)) + ":"),
              std::string::npos)
        << message;
  };
  std::cout << "power: an output's group without related_pin, a short row, a second table, a stray group\n";
  std::string noRelated = replaceOnce(text, "        related_pin : \"A\";\n        rise_power", "        rise_power");
  rejected(noRelated, "      internal_power () {\n        rise_power (case_power) {\n          values (\"0.010504");
  rejected(replaceOnce(text, "\"0.01234, 0.0154, 0.046\"", "\"0.01234, 0.0154\""), "values (\"0.010504");
  rejected(replaceOnce(text, "        fall_power (case_power) {\n          values (\"0.060504",
                       "        rise_power (case_power) {\n          values (\"0.060504"),
           "        rise_power (case_power) {\n          values (\"0.060504");
  rejected(replaceOnce(text, "        fall_power (case_power_input) {", "        cell_rise (case_power_input) {"),
           "        cell_rise (case_power_input) {");
  rejected(replaceOnce(text, "values (\"0.004, 0.005, 0.006\");", "values (\"0.004, 0.005x, 0.006\");"),
           "values (\"0.004, 0.005x");
}

TEST(PowerJudge, FigureJustPastAndInsideBound) {
  std::cout << "power: 40 fJ in ngspice against the library 4.99% and 5.01% away\n";
  EXPECT_LT(powerOfBound(40 * 1.0499, 40, 0.05, 0), 1.0);
  EXPECT_GT(powerOfBound(40 * 1.0501, 40, 0.05, 0), 1.0);
  EXPECT_LT(powerOfBound(40 * 0.9501, 40, 0.05, 0), 1.0);
  EXPECT_GT(powerOfBound(40 * 0.9499, 40, 0.05, 0), 1.0);

  // The same through the judge, at a grid point of CO's rise table
  const auto& cell = caseCell();
  double library = caseTable(0.1, 0.01, 0) * 1e3;
  std::vector<OutputMove> carry{{"CO", true, false, false}};
  for (double away : {1.0499, 1.0501}) {
    auto figures = judgePower(cell, {caseEvent("A", {{"B", true}}, true, {carry}, 0.1, {{"CO", 0.01}, {"S", 0.01}},
                                               library / away)});
    ASSERT_EQ(figures.size(), 1u);
    std::cout << "  library " << figures[0].libraryFj << " fJ, ngspice " << figures[0].ngspiceFj << " fJ: "
              << figures[0].ofBound << " of the bound\n";
    EXPECT_EQ(figures[0].ofBound > 1, away > 1.05);
  }
  EXPECT_THROW(powerOfBound(0, 0, 0.05, 0), Error);
}

TEST(PowerJudge, WorstInBothOrders) {
  PowerFigure small, large;
  small.ofBound = 0.4;
  small.pin = "A";
  large.ofBound = 2.5;
  large.pin = "B";
  std::cout << "power: the worst of two figures, either order\n";
  EXPECT_EQ(worstPower({small, large}).pin, "B");
  EXPECT_EQ(worstPower({large, small}).pin, "B");
  EXPECT_THROW(worstPower({}), Error);
}

TEST(PowerJudge, SumsEveryMovedOutputAtItsOwnLoad) {
  // A rises with B high: CO rises and S falls, each at its own load, off the
  // grid in both axes and inside the last interval of both
  const auto& cell = caseCell();
  std::vector<OutputMove> both{{"CO", true, false, false}, {"S", false, false, false}};
  auto figures = judgePower(cell, {caseEvent("A", {{"B", true}}, true, both, 0.5, {{"CO", 0.05}, {"S", 0.004}}, 80)});
  ASSERT_EQ(figures.size(), 1u);
  double expected = (caseTable(0.5, 0.05, 0) + caseTable(0.5, 0.004, 0.3)) * 1e3;
  std::cout << "power: " << figures[0].tables << " = " << figures[0].libraryFj << " fJ, hand calculation " << expected << " fJ\n";
  EXPECT_NEAR(figures[0].libraryFj, expected, 1e-9);
  // A swapped axis or edge, or the other when group, would give another sum
  EXPECT_GT(std::fabs(figures[0].libraryFj - (caseTable(0.05, 0.5, 0) + caseTable(0.004, 0.5, 0.3)) * 1e3), 10);
  EXPECT_GT(std::fabs(figures[0].libraryFj - (caseTable(0.5, 0.05, 0.05) + caseTable(0.5, 0.004, 0.1)) * 1e3), 10);
  EXPECT_GT(std::fabs(figures[0].libraryFj - (caseTable(0.5, 0.05, 0) + caseTable(0.5, 0.004, 0.25)) * 1e3), 10);
  EXPECT_NEAR(figures[0].ngspiceFj, 80, 1e-9);
  EXPECT_EQ(figures[0].used.size(), 2u);
}

TEST(PowerJudge, InputTableAgainstTheMeanOfItsQuietStates) {
  const auto& cell = caseCell();
  auto figures = judgePower(cell, {caseEvent("B", {{"A", false}}, true, {}, 0.1, {}, 4.5),
                                   caseEvent("B", {{"A", true}}, true, {}, 0.1, {}, 5.5)});
  ASSERT_EQ(figures.size(), 1u);
  std::cout << "power: " << figures[0].tables << " " << figures[0].libraryFj << " fJ against the mean "
            << figures[0].ngspiceFj << " fJ of " << figures[0].states << " states\n";
  EXPECT_TRUE(figures[0].quiet);
  EXPECT_EQ(figures[0].states, 2u);
  EXPECT_NEAR(figures[0].ngspiceFj, 5.0, 1e-9);
  EXPECT_NEAR(figures[0].ofBound, 0, 1e-9);
}

TEST(PowerJudge, MissingGroupTableOrFigureFails) {
  const auto& cell = caseCell();
  std::vector<OutputMove> carry{{"CO", true, false, false}};
  std::cout << "power: a pin without internal_power, a state that no when names, a missing load, a figure that is not finite\n";
  for (const auto& [what, event] : std::vector<std::pair<std::string, EventEnergy>>{
           {"B moves CO, which has no group of B", caseEvent("B", {{"A", true}}, true, carry, 0.1, {{"CO", 0.01}, {"S", 0.01}}, 10)},
           {"A alone, no input table of A", caseEvent("A", {{"B", true}}, true, {}, 0.1, {}, 10)},
           {"S of A in a state without B", caseEvent("A", {}, true, {{"S", true, false, false}}, 0.1, {{"CO", 0.01}, {"S", 0.01}}, 10)},
           {"no load on CO", caseEvent("A", {{"B", true}}, true, carry, 0.1, {{"S", 0.01}}, 10)},
           {"energy not a number", caseEvent("A", {{"B", true}}, true, carry, 0.1, {{"CO", 0.01}, {"S", 0.01}}, std::nan(""))},
           {"infinite energy", caseEvent("A", {{"B", true}}, true, carry, 0.1, {{"CO", 0.01}, {"S", 0.01}},
                                         std::numeric_limits<double>::infinity())}}) {
    std::string message = vorcc::testing::errorOf([&] { judgePower(cell, {event}); });
    std::cout << "  " << what << ": " << message << "\n";
    EXPECT_FALSE(message.empty()) << what;
  }
  EXPECT_THROW(judgePower(cell, {}), Error);
  EXPECT_THROW(powerOfBound(std::nan(""), 10, 0.05, 0), Error);

  // A library whose tables the points never reach
  auto partial = judgePower(cell, {caseEvent("A", {{"B", true}}, true, carry, 0.1, {{"CO", 0.01}, {"S", 0.01}}, 10)});
  std::string message = vorcc::testing::errorOf([&] { checkPowerCoverage(cell, partial); });
  std::cout << "  one event for four groups: " << message << "\n";
  EXPECT_NE(message.find("judge no entry"), std::string::npos);
}

TEST(PowerPoints, MissingGarbledOrMismatchedFileFails) {
  std::string good = "cell = \"c\"\n[[point]]\npin = \"A\"\nslew = 0.1\nloads = { X = 0.01 }\n"
                     "[[quiet]]\npin = \"B\"\nslew = 0.2\n";
  auto points = readPowerPoints(writeCase("good.toml", good), "c");
  std::cout << "power: points files that are missing, garbled, of another cell or short of a value\n";
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].loads.at("X"), 0.01);
  EXPECT_TRUE(points[1].loads.empty());
  for (const auto& [name, text] : std::vector<std::pair<std::string, std::string>>{
           {"garbled.toml", "cell = \"c\"\n[[point]\npin = \"A\"\n"},
           {"noloads.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\nslew = 0.1\n"},
           {"quietloads.toml", "cell = \"c\"\n[[quiet]]\npin = \"A\"\nslew = 0.1\nloads = { X = 0.01 }\n"},
           {"zeroload.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\nslew = 0.1\nloads = { X = 0 }\n"},
           {"negative.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\nslew = -0.1\nloads = { X = 0.01 }\n"},
           {"notable.toml", "cell = \"c\"\n[[point]]\npin = \"A\"\nslew = 0.1\nloads = 0.01\n"},
           {"unknown.toml", "cell = \"c\"\nsample = 1\n[[point]]\npin = \"A\"\nslew = 0.1\nloads = { X = 0.01 }\n"},
           {"empty.toml", "cell = \"c\"\n"},
           {"unnamed.toml", "[[point]]\npin = \"A\"\nslew = 0.1\nloads = { X = 0.01 }\n"}}) {
    std::string message = vorcc::testing::errorOf([&] { readPowerPoints(writeCase(name, text), "c"); });
    std::cout << "  " << name << ": " << message << "\n";
    EXPECT_FALSE(message.empty()) << name;
  }
  EXPECT_THROW(readPowerPoints(writeCase("good.toml", good), "other"), Error);
  EXPECT_THROW(readPowerPoints(fs::path(VORCC_SOURCE_DIR) / "build/test-runs/power/absent.toml", "c"), Error);

  // A list names the cell of each point and may hold none of this one
  std::string list = "[[point]]\ncell = \"c\"\npin = \"A\"\nslew = 0.1\nloads = { X = 0.01 }\n"
                     "[[point]]\ncell = \"d\"\npin = \"A\"\nslew = 0.2\nloads = { X = 0.01 }\n";
  EXPECT_EQ(readPowerPoints(writeCase("list.toml", list), "c").size(), 1u);
  EXPECT_EQ(readPowerPoints(writeCase("list.toml", list), "e").size(), 0u);
  EXPECT_EQ(readPowerPoints(cases / "issue_points.toml", "sky130_fd_sc_hd__clkbuf_8").size(), 4u);
}

TEST(PowerPoints, ChosenPointsLieInsideTheIntervals) {
  auto points = choosePowerPoints(caseCell(), caseSpec());
  std::cout << "power: " << points.size() << " points of case_half_adder\n";
  std::vector<double> axis{0.01, 0.1, 1}, loads{0.001, 0.01, 0.1};
  auto inside = [](const std::vector<double>& values, double x) {
    for (double value : values)
      if (std::fabs(x - value) < 1e-9) return false;
    return x > values.front() && x < values.back();
  };
  bool lastInterval = false, unequal = false, quiet = false;
  for (const auto& point : points) {
    EXPECT_TRUE(inside(axis, point.slew)) << point.slew;
    for (const auto& [output, load] : point.loads) EXPECT_TRUE(inside(loads, load)) << output << " " << load;
    if (point.loads.empty()) {
      quiet = true;
      EXPECT_EQ(point.pin, "B");
      continue;
    }
    EXPECT_EQ(point.loads.size(), 2u);
    lastInterval = lastInterval || (point.slew > 0.1 && point.loads.at("CO") > 0.01 && point.loads.at("S") < 0.01);
    unequal = unequal || std::fabs(point.loads.at("CO") - point.loads.at("S")) > 1e-6;
  }
  EXPECT_TRUE(lastInterval);
  EXPECT_TRUE(unequal);
  EXPECT_TRUE(quiet);
  auto text = powerPointsToml("case_half_adder", points, "a test");
  EXPECT_NE(text.find("# Generated by a test"), std::string::npos);
  EXPECT_EQ(readPowerPoints(writeCase("chosen.toml", text), "case_half_adder").size(), points.size());
}

TEST(PowerEvents, MovesOfEveryCellKind) {
  fs::path cells = fs::path(VORCC_SOURCE_DIR) / "cells";
  auto find = [](const std::vector<PowerEvent>& events, const std::map<std::string, bool>& side, bool rising,
                 std::optional<bool> stored = std::nullopt) {
    for (const auto& event : events)
      if (event.side == side && event.inputRising == rising && event.stored == stored) return event;
    throw Error("no such event");
  };

  // fa_2: A rising with B high and CIN low moves both outputs
  auto adder = readCellSpec(cells / "sky130_fd_sc_hd__fa_2.toml");
  auto both = find(powerEvents(adder, "A"), {{"B", true}, {"CIN", false}}, true);
  std::cout << "power: fa_2 A rising in B&!CIN moves " << both.moves.size() << " outputs\n";
  ASSERT_EQ(both.moves.size(), 2u);
  EXPECT_EQ(both.moves[0].output, "COUT");
  EXPECT_TRUE(both.moves[0].rising);
  EXPECT_EQ(both.moves[1].output, "SUM");
  EXPECT_FALSE(both.moves[1].rising);
  EXPECT_EQ(find(powerEvents(adder, "A"), {{"B", true}, {"CIN", true}}, true).moves.size(), 1u);

  // ebufn_4: an enable to high takes rise_power, a release from low too
  auto buffer = readCellSpec(cells / "sky130_fd_sc_hd__ebufn_4.toml");
  auto enable = find(powerEvents(buffer, "TE_B"), {{"A", true}}, false);
  ASSERT_EQ(enable.moves.size(), 1u);
  EXPECT_TRUE(enable.moves[0].enabled && enable.moves[0].rising);
  auto release = find(powerEvents(buffer, "TE_B"), {{"A", false}}, true);
  ASSERT_EQ(release.moves.size(), 1u);
  EXPECT_TRUE(release.moves[0].released && release.moves[0].rising);
  EXPECT_TRUE(find(powerEvents(buffer, "A"), {{"TE_B", true}}, true).moves.empty());

  // sdfrtp_1: the clock moves Q from a stored value that differs from
  // next_state, the clear from a stored 1, and the quiet edges are those of
  // the input tables, with the clear released and the clock storing its next_state
  auto flop = readCellSpec(cells / "sky130_fd_sc_hd__sdfrtp_1.toml");
  std::map<std::string, std::pair<size_t, size_t>> counts;
  for (const auto& pin : flop.inputs)
    for (const auto& event : powerEvents(flop, pin)) (event.moves.empty() ? counts[pin].second : counts[pin].first)++;
  for (const auto& [pin, count] : counts)
    std::cout << "  " << pin << ": " << count.first << " events move Q, " << count.second << " are quiet\n";
  EXPECT_EQ(counts["CLK"], (std::pair<size_t, size_t>{8, 16}));
  EXPECT_EQ(counts["RESET_B"], (std::pair<size_t, size_t>{16, 32}));
  for (const char* pin : {"D", "SCD", "SCE"}) EXPECT_EQ(counts[pin], (std::pair<size_t, size_t>{0, 32})) << pin;
  auto stored = find(powerEvents(flop, "CLK"),
                     {{"D", true}, {"RESET_B", true}, {"SCD", false}, {"SCE", false}}, true, false);
  ASSERT_EQ(stored.moves.size(), 1u);
  EXPECT_TRUE(stored.moves[0].rising);
}

TEST(PowerReference, HandCalculationOnASmallCase) {
  // A draw of 1 uW before the edge and 2 uW after it, a 0.1 mW pulse of
  // 0.2 ns, and a 10 uA load current for 0.2 ns into a rising output
  spice::Waveform wave;
  wave.names = {"v(A)", "i(Vvpwr)", "i(Vvpb)", "i(Vload_X)"};
  wave.columns.assign(4, {});
  const double vdd = 1.8, t0 = 1e-9, step = 1e-12;
  for (int k = 0; k <= 20000; ++k) {
    double t = k * step;
    double input = std::clamp((t - t0) / 0.1e-9, 0.0, 1.0) * vdd;
    double draw = t < 1.5e-9 ? 1e-6 : 2e-6;
    if (t >= 1.2e-9 && t < 1.4e-9) draw += 1e-4;
    wave.time.push_back(t);
    wave.columns[0].push_back(input);
    wave.columns[1].push_back(-0.75 * draw / vdd);
    wave.columns[2].push_back(-0.25 * draw / vdd);
    wave.columns[3].push_back(t >= 1.2e-9 && t < 1.4e-9 ? 1e-5 : 0);
  }
  ReferenceSpec spec{"v(A)", vdd, 0.9, t0, 0, true, {{"i(Vload_X)", 1.5}}};
  PowerSettings settings;
  auto energy = referenceEnergy(wave, spec, settings);
  // The pulse gives 20 fJ. The draw stays at 1 uW for 0.45 ns past the
  // midpoint, where 2 uW is taken off (-0.45 fJ), and VDD times 1.5 x 2 fC of
  // load charge is taken off too (-5.4 fJ).
  double expected = 1e-4 * 0.2e-9 - 1e-6 * (1.5e-9 - 1.05e-9) - 1.8 * 1.5 * 1e-5 * 0.2e-9;
  std::cout << "power: reference energy " << energy.energy * 1e15 << " fJ, hand calculation " << expected * 1e15 << " fJ\n";
  EXPECT_NEAR(energy.middle, 1.05e-9, 1e-15);
  EXPECT_NEAR(energy.before, 1e-6, 1e-12);
  EXPECT_NEAR(energy.after, 2e-6, 1e-12);
  EXPECT_NEAR(energy.energy, expected, 2e-18);

  // A draw that still falls over the last part is a short window
  for (size_t k = 0; k < wave.time.size(); ++k)
    if (wave.time[k] > 15e-9) wave.columns[1][k] -= 1e-6 * (wave.time[k] - 15e-9) / 5e-9;
  EXPECT_THROW(referenceEnergy(wave, spec, settings), spice::WindowTooShort);
}

TEST(PowerReference, MatchesNgspiceIntegrals) {
  std::string missing = vorcc::testing::missingTools();
  if (!missing.empty()) FAIL() << missing;
  const std::string cellName = "sky130_fd_sc_hd__clkbuf_8";
  fs::path folder = vorcc::testing::freshRunFolder();
  fs::create_directories(folder / "netlists");
  fs::copy_file(vorcc::testing::kitSchematic(), folder / "netlists" / (cellName + ".spice"));
  auto settings = vorcc::testing::smallSettings(fs::path(VORCC_SOURCE_DIR) / "cells", folder, {{0.1, 1}, {0.01, 0.1}});
  PowerSettings power;

  // Points that the bench must refuse before it runs anything
  EXPECT_THROW(simulatePowerEvents(cellName, {{"A", 0.1, {{"Y", 0.01}}}}, settings, power, {}), Error);
  EXPECT_THROW(simulatePowerEvents(cellName, {{"B", 0.1, {{"X", 0.01}}}}, settings, power, {}), Error);
  EXPECT_THROW(simulatePowerEvents(cellName, {{"A", 0.1, {}}}, settings, power, {}), Error);

  std::cout << "power: the bench's reference energy of clkbuf_8 at 0.122474 ns and 0.0213205 pF\n";
  auto energies = simulatePowerEvents(cellName, {{"A", 0.122474, {{"X", 0.0213205}}}}, settings, power, {});
  ASSERT_EQ(energies.size(), 2u);

  // The hand-written deck's measurements, for each edge
  std::string deck = spice::readText(cases / "clkbuf_8_integ.sp");
  std::string models = settings.setup.headerText(settings.decks);
  for (const auto& energy : energies) {
    bool rising = energy.event.inputRising;
    fs::path file = folder / (rising ? "integ_rise.sp" : "integ_fall.sp");
    spice::writeText(file, spice::render(deck, {{"models", models},
                                                {"netlist", (folder / "netlists" / (cellName + ".spice")).string()},
                                                {"from", rising ? "0" : "1.8"},
                                                {"to", rising ? "1.8" : "0"}}));
    fs::path log = file.string() + ".log";
    std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b '" + file.string() + "' > '" +
                          log.string() + "' 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << spice::readText(log);
    std::map<std::string, double> measured;
    std::regex line(R"(^\s*(\w+)\s*=\s*([-+0-9.eE]+))");
    std::istringstream lines(spice::readText(log));
    for (std::string text; std::getline(lines, text);) {
      std::smatch match;
      if (std::regex_search(text, match, line)) measured[match[1]] = std::stod(match[2]);
    }
    for (const char* name : {"tmid", "qpwr", "qpb", "qload", "ipwr_before", "ipb_before", "ipwr_after", "ipb_after"})
      ASSERT_TRUE(measured.count(name)) << name << " missing from " << log;
    const double vdd = 1.8, t0 = 0.1e-9, end = 12e-9;
    double before = -(measured["ipwr_before"] + measured["ipb_before"]) * vdd;
    double after = -(measured["ipwr_after"] + measured["ipb_after"]) * vdd;
    double integrals = -(measured["qpwr"] + measured["qpb"]) * vdd - before * (measured["tmid"] - t0) -
                       after * (end - measured["tmid"]) - (rising ? vdd * measured["qload"] : 0);
    std::cout << "  A " << (rising ? "rising" : "falling") << ": bench " << energy.energy * 1e15
              << " fJ, ngspice's integrals " << integrals * 1e15 << " fJ\n";
    EXPECT_NEAR(energy.energy, integrals, 0.01 * std::fabs(integrals));
  }
  // The two edges differ by far more than the tolerance, so a swap shows
  EXPECT_GT(std::fabs(energies[0].energy - energies[1].energy), 0.1 * std::fabs(energies[0].energy));
}
