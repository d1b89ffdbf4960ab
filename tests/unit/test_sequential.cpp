// Flip-flop sequences, arcs and timing checks
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/sequential.h"
#include "common/error.h"
#include "spice/hash.h"
#include "test_support.h"

using namespace vorcc;
using namespace vorcc::characterise;
namespace fs = std::filesystem;

namespace {

const std::string cellName = "sky130_fd_sc_hd__sdfrtp_1";
const fs::path source = VORCC_SOURCE_DIR;
const double vdd = 1.8;

CellSpec flop() {
  static CellSpec cell = [] {
    CellSpec read = readCellSpec(source / "cells" / (cellName + ".toml"));
    read.ports = subcktPorts(vorcc::testing::kitSubckt(cellName), cellName);
    checkCell(read);
    return read;
  }();
  return cell;
}

std::map<std::string, bool> levels(std::initializer_list<std::pair<const std::string, bool>> list) { return list; }

// A voltage of the sequence template drawn as ngspice draws it: straight lines between its PWL knots
struct Pwl {
  std::vector<double> time, volts;

  double at(double t) const {
    if (t <= time.front()) return volts.front();
    for (size_t i = 1; i < time.size(); ++i)
      if (t <= time[i]) return volts[i - 1] + (volts[i] - volts[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
    return volts.back();
  }

  // Times at which the line crosses a level, in order
  std::vector<double> crossings(double level) const {
    std::vector<double> out;
    for (size_t i = 1; i < time.size(); ++i) {
      double a = volts[i - 1] - level, b = volts[i] - level;
      if ((a < 0 && b >= 0) || (a > 0 && b <= 0))
        out.push_back(time[i - 1] + (level - volts[i - 1]) / (volts[i] - volts[i - 1]) * (time[i] - time[i - 1]));
    }
    return out;
  }

  // Highest and lowest knots after a time
  double peak(double after) const {
    double out = -1e9;
    for (size_t i = 0; i < time.size(); ++i)
      if (time[i] > after) out = std::max(out, volts[i]);
    return out;
  }
  double trough(double after) const {
    double out = 1e9;
    for (size_t i = 0; i < time.size(); ++i)
      if (time[i] > after) out = std::min(out, volts[i]);
    return out;
  }
};

// Evaluate "{a+b}" or a plain number from the point's params
double knotValue(const std::string& token, const std::map<std::string, double>& params) {
  if (token.front() != '{') return std::stod(token);
  std::string body = token.substr(1, token.size() - 2);
  double sum = 0;
  std::istringstream terms(body);
  for (std::string term; std::getline(terms, term, '+');) {
    auto found = params.find(term);
    if (found == params.end()) throw Error("no param " + term + " for the PWL");
    sum += found->second;
  }
  return sum;
}

// Read decks/sequence.sp for one pin and fill its knots from the params
Pwl pwlOf(const std::string& pin, const std::map<std::string, double>& params) {
  std::string text = spice::readText(source / "decks/sequence.sp");
  for (size_t at; (at = text.find("{{pin}}")) != std::string::npos;) text.replace(at, 7, pin);
  std::string joined;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind("*", 0) == 0) continue;
    joined += " " + (line.rfind("+", 0) == 0 ? line.substr(1) : line);
  }
  size_t open = joined.find("pwl("), close = joined.rfind(')');
  if (open == std::string::npos || close == std::string::npos) throw Error("decks/sequence.sp holds no pwl()");
  std::istringstream tokens(joined.substr(open + 4, close - open - 4));
  std::vector<std::string> list;
  for (std::string token; tokens >> token;) list.push_back(token);
  if (list.size() % 2 != 0) throw Error("the pwl() of decks/sequence.sp has an odd count");
  Pwl pwl;
  for (size_t k = 0; k < list.size(); k += 2) {
    pwl.time.push_back(knotValue(list[k], params));
    pwl.volts.push_back(knotValue(list[k + 1], params));
    if (k > 0 && !(pwl.time.back() > pwl.time[pwl.time.size() - 2]))
      throw Error("PWL of " + pin + " does not move forward at knot " + std::to_string(k / 2));
  }
  return pwl;
}

const ConstraintSpec& specOf(const std::vector<ConstraintSpec>& specs, const std::string& pin, const std::string& type,
                             bool rising) {
  for (const auto& spec : specs)
    if (spec.pin == pin && spec.type == type && spec.rising == rising) return spec;
  throw Error("no check " + pin + " " + type);
}

// The crossing of VDD/2 that lies after the preset
double measuredCrossing(const Pwl& pwl, size_t index = 0) {
  std::vector<double> after;
  for (double t : pwl.crossings(vdd / 2))
    if (t > 0.62e-9) after.push_back(t);
  if (after.size() <= index) throw Error("too few crossings after the preset");
  return after[index];
}

}

// sequenceParams

TEST(Sequential, SequenceLevelsAndRamps) {
  CellSpec cell = flop();
  Sequence sequence;
  for (const auto& pin : cell.inputs) sequence[pin].level = {false, true, false, true};
  sequence["D"].level = {true, false, true, false};
  // A ramp to the rail, then one short of it
  sequence["D"].ramps = {{1.0e-9, 0.1e-9, vdd}, {1.5e-9, 0.1e-9, 0.45}};
  // A ramp that ends halfway and keeps the full swing's slope
  sequence["SCD"].ramps = {{1.0e-9, 0.3e-9, 0.9}};
  auto params = sequenceParams(cell, sequence, vdd);
  std::cout << "sequence: " << params.size() << " params for " << cell.inputs.size() << " pins\n";

  EXPECT_DOUBLE_EQ(params.at("tp1"), 0.05e-9);
  EXPECT_DOUBLE_EQ(params.at("tp2"), 0.3e-9);
  EXPECT_DOUBLE_EQ(params.at("tp3"), 0.6e-9);
  EXPECT_DOUBLE_EQ(params.at("tf"), 20e-12);
  EXPECT_DOUBLE_EQ(params.at("l0_D"), vdd);
  EXPECT_DOUBLE_EQ(params.at("l1_D"), 0);
  EXPECT_DOUBLE_EQ(params.at("l2_D"), vdd);
  EXPECT_DOUBLE_EQ(params.at("l3_D"), 0);
  EXPECT_DOUBLE_EQ(params.at("l0_CLK"), 0);
  EXPECT_DOUBLE_EQ(params.at("l1_CLK"), vdd);
  EXPECT_DOUBLE_EQ(params.at("l2_CLK"), 0);
  EXPECT_DOUBLE_EQ(params.at("l3_CLK"), vdd);

  // Full swing lasts slew / 0.6; 1.8 V to 0.45 V is three quarters of it
  std::cout << "sequence: D ramps " << params.at("ra_D") * 1e12 << " ps and " << params.at("rb_D") * 1e12
            << " ps, SCD " << params.at("ra_SCD") * 1e12 << " ps\n";
  EXPECT_DOUBLE_EQ(params.at("ta_D"), 1.0e-9);
  EXPECT_NEAR(params.at("ra_D"), 0.1e-9 / 0.6, 1e-18);
  EXPECT_DOUBLE_EQ(params.at("la_D"), vdd);
  EXPECT_DOUBLE_EQ(params.at("tb_D"), 1.5e-9);
  EXPECT_NEAR(params.at("rb_D"), 0.75 * 0.1e-9 / 0.6, 1e-18);
  EXPECT_DOUBLE_EQ(params.at("lb_D"), 0.45);
  EXPECT_NEAR(params.at("ra_SCD"), 0.5 * 0.3e-9 / 0.6, 1e-18);
  EXPECT_DOUBLE_EQ(params.at("la_SCD"), 0.9);

  // The ramp keeps the full swing's slope as ngspice draws it
  auto scd = pwlOf("SCD", params);
  double slope = std::fabs(scd.at(1.0e-9 + 0.1e-9) - scd.at(1.0e-9)) / 0.1e-9;
  EXPECT_NEAR(slope, vdd / (0.3e-9 / 0.6), 1e-3 * vdd / (0.3e-9 / 0.6));

  // Park an unused ramp past every window, 1 ns after 1 ms or after the one before, at its level
  std::cout << "sequence: SCD's second ramp parked at " << params.at("tb_SCD") * 1e3 << " ms, CLK's first at "
            << params.at("ta_CLK") * 1e3 << " ms\n";
  EXPECT_NEAR(params.at("tb_SCD"), 1e-3 + 1e-9, 1e-15);
  EXPECT_DOUBLE_EQ(params.at("lb_SCD"), 0.9);
  EXPECT_NEAR(params.at("ta_CLK"), 1e-3 + 1e-9, 1e-15);
  EXPECT_NEAR(params.at("tb_CLK"), params.at("ta_CLK") + params.at("ra_CLK") + 1e-9, 1e-15);
  EXPECT_DOUBLE_EQ(params.at("la_CLK"), vdd);
  EXPECT_DOUBLE_EQ(params.at("lb_CLK"), vdd);
  for (const auto& pin : cell.inputs) EXPECT_NO_THROW(pwlOf(pin, params)) << pin;
}

TEST(Sequential, SequenceRefusesBadRamps) {
  CellSpec cell = flop();
  Sequence sequence;
  for (const auto& pin : cell.inputs) sequence[pin].level = {false, false, false, false};
  auto errorWith = [&](const std::vector<Ramp>& ramps) {
    Sequence changed = sequence;
    changed["D"].ramps = ramps;
    return vorcc::testing::errorOf([&] { sequenceParams(cell, changed, vdd); });
  };

  // The preset's last step ends at 0.6 ns + 20 ps
  double end = PresetTimes{}.settle + PresetTimes{}.edge;
  std::string atEnd = errorWith({{end, 0.1e-9, vdd}});
  std::string justAfter = errorWith({{end + 1e-15, 0.1e-9, vdd}});
  std::cout << "sequence: a ramp at the preset's end: " << atEnd << "; 1 fs later: "
            << (justAfter.empty() ? "accepted" : justAfter) << "\n";
  EXPECT_FALSE(atEnd.empty());
  EXPECT_TRUE(justAfter.empty());
  EXPECT_FALSE(errorWith({{0.61e-9, 0.1e-9, vdd}}).empty());

  // A second ramp that starts before the first ends
  double firstEnd = 1e-9 + 0.1e-9 / 0.6;
  EXPECT_FALSE(errorWith({{1e-9, 0.1e-9, vdd}, {firstEnd - 1e-13, 0.1e-9, 0}}).empty());
  EXPECT_TRUE(errorWith({{1e-9, 0.1e-9, vdd}, {firstEnd + 1e-13, 0.1e-9, 0}}).empty());

  // Three ramps, a level past a rail, a negative slew
  std::string three = errorWith({{1e-9, 0.1e-9, vdd}, {2e-9, 0.1e-9, 0}, {3e-9, 0.1e-9, vdd}});
  std::cout << "sequence: three ramps: " << three << "\n";
  EXPECT_FALSE(three.empty());
  EXPECT_FALSE(errorWith({{1e-9, 0.1e-9, vdd + 0.01}}).empty());
  EXPECT_FALSE(errorWith({{1e-9, 0.1e-9, -0.01}}).empty());
  EXPECT_FALSE(errorWith({{1e-9, -0.1e-9, vdd}}).empty());

  // A pin missing from the sequence
  Sequence missing = sequence;
  missing.erase("SCE");
  std::string error = vorcc::testing::errorOf([&] { sequenceParams(cell, missing, vdd); });
  std::cout << "sequence: no SCE: " << error << "\n";
  EXPECT_NE(error.find("SCE"), std::string::npos);
}

// flopPins

TEST(Sequential, FlopPinsOfTheScanFlop) {
  FlopPins pins = flopPins(flop());
  std::cout << "pins: clock " << pins.clock << ", clear " << pins.clear << " inactive "
            << (pins.clearInactive ? "high" : "low") << ", stores a 1 at " << whenString(pins.storeOne) << "\n";
  EXPECT_EQ(pins.clock, "CLK");
  EXPECT_EQ(pins.clear, "RESET_B");
  EXPECT_TRUE(pins.clearInactive);
  EXPECT_EQ(pins.data, (std::vector<std::string>{"D", "SCD", "SCE"}));
  EXPECT_EQ(pins.storeOne, levels({{"D", true}, {"SCD", false}, {"SCE", false}}));
}

TEST(Sequential, FlopPinsRefuseOtherCells) {
  CellSpec twoPins = flop();
  twoPins.ff->clear = Function("!RESET_B&!SCD");
  std::string two = vorcc::testing::errorOf([&] { flopPins(twoPins); });
  std::cout << "pins: a clear of two pins: " << two << "\n";
  EXPECT_FALSE(two.empty());

  CellSpec noClear = flop();
  noClear.ff->clear.reset();
  EXPECT_FALSE(vorcc::testing::errorOf([&] { flopPins(noClear); }).empty());

  CellSpec plain = flop();
  plain.ff.reset();
  std::string none = vorcc::testing::errorOf([&] { flopPins(plain); });
  std::cout << "pins: no ff group: " << none << "\n";
  EXPECT_FALSE(none.empty());

  CellSpec neverOne = flop();
  neverOne.ff->nextState = Function("D&!D");
  EXPECT_FALSE(vorcc::testing::errorOf([&] { flopPins(neverOne); }).empty());
}

// presetSequence

TEST(Sequential, PresetLevelsForEitherStoredValue) {
  CellSpec cell = flop();
  auto state = levels({{"CLK", true}, {"D", false}, {"RESET_B", true}, {"SCD", true}, {"SCE", true}});
  using Steps = std::array<bool, 4>;

  // A 0 comes from the clear held from DC and released at the first step
  Sequence zero = presetSequence(cell, false, state);
  EXPECT_EQ(zero.at("RESET_B").level, (Steps{false, true, true, true}));
  EXPECT_EQ(zero.at("CLK").level, (Steps{true, true, true, true}));
  EXPECT_EQ(zero.at("D").level, (Steps{false, false, false, false}));
  EXPECT_EQ(zero.at("SCD").level, (Steps{true, true, true, true}));
  EXPECT_EQ(zero.at("SCE").level, (Steps{true, true, true, true}));

  // A 1 is clocked in at the second step through D=1, SCD=0, SCE=0
  Sequence one = presetSequence(cell, true, state);
  EXPECT_EQ(one.at("RESET_B").level, (Steps{false, true, true, true}));
  EXPECT_EQ(one.at("CLK").level, (Steps{false, false, true, true}));
  EXPECT_EQ(one.at("D").level, (Steps{true, true, true, false}));
  EXPECT_EQ(one.at("SCD").level, (Steps{false, false, false, true}));
  EXPECT_EQ(one.at("SCE").level, (Steps{false, false, false, true}));

  // The clock falls at the last step when the state holds it low
  state["CLK"] = false;
  EXPECT_EQ(presetSequence(cell, true, state).at("CLK").level, (Steps{false, false, true, false}));

  // A state that asserts the clear keeps it asserted for a 0
  state["RESET_B"] = false;
  EXPECT_EQ(presetSequence(cell, false, state).at("RESET_B").level, (Steps{false, false, false, false}));
  std::cout << "preset: q=0 and q=1 levels of every pin as expected\n";
}

TEST(Sequential, PresetRefusesImpossibleStates) {
  CellSpec cell = flop();
  auto state = levels({{"CLK", false}, {"D", false}, {"RESET_B", false}, {"SCD", false}, {"SCE", false}});
  std::string cleared = vorcc::testing::errorOf([&] { presetSequence(cell, true, state); });
  std::cout << "preset: a 1 with the clear asserted: " << cleared << "\n";
  EXPECT_FALSE(cleared.empty());

  state["RESET_B"] = true;
  state.erase("SCD");
  std::string missing = vorcc::testing::errorOf([&] { presetSequence(cell, false, state); });
  std::cout << "preset: no level for SCD: " << missing << "\n";
  EXPECT_NE(missing.find("SCD"), std::string::npos);
}

// flopArcs

TEST(Sequential, ClockAndClearArcs) {
  CellSpec cell = flop();
  auto arcs = flopArcs(cell);
  ASSERT_EQ(arcs.size(), 2u);
  const Arc& clock = arcs[0];
  const Arc& clear = arcs[1];
  std::cout << "arcs: " << clock.pin << " " << timingTypeName(clock.type) << " " << senseName(clock.sense) << ", "
            << clock.cases.size() << " cases; " << clear.pin << " " << timingTypeName(clear.type) << " "
            << senseName(clear.sense) << ", " << clear.cases.size() << " cases\n";

  EXPECT_EQ(clock.pin, "CLK");
  EXPECT_EQ(clock.output, "Q");
  EXPECT_EQ(clock.type, TimingType::risingEdge);
  EXPECT_EQ(clock.sense, Sense::non);
  ASSERT_EQ(clock.cases.size(), 8u);
  Function next(cell.ff->nextState->text());
  size_t raising = 0;
  for (const auto& arcCase : clock.cases) {
    EXPECT_TRUE(arcCase.inputRising);
    EXPECT_TRUE(arcCase.side.at("RESET_B"));
    EXPECT_EQ(arcCase.side.count("CLK"), 0u);
    EXPECT_EQ(arcCase.outputRising, next.evaluate(arcCase.side)) << whenString(arcCase.side);
    raising += arcCase.outputRising;
  }
  EXPECT_EQ(raising, 4u);

  EXPECT_EQ(clear.pin, "RESET_B");
  EXPECT_EQ(clear.type, TimingType::clear);
  EXPECT_EQ(clear.sense, Sense::positive);
  ASSERT_EQ(clear.cases.size(), 16u);
  for (const auto& arcCase : clear.cases) {
    EXPECT_FALSE(arcCase.inputRising);
    EXPECT_FALSE(arcCase.outputRising);
    EXPECT_EQ(arcCase.side.size(), 4u);
    EXPECT_EQ(arcCase.side.count("RESET_B"), 0u);
  }
  EXPECT_TRUE(arcRises(clock) && arcFalls(clock));
  EXPECT_TRUE(!arcRises(clear) && arcFalls(clear));
}

TEST(Sequential, InvertedOutputSwapsTheEdges) {
  CellSpec cell = flop();
  cell.outputs.front().function = Function("IQ_N");
  auto arcs = flopArcs(cell);
  ASSERT_EQ(arcs.size(), 2u);
  Function next(cell.ff->nextState->text());
  for (const auto& arcCase : arcs[0].cases) EXPECT_EQ(arcCase.outputRising, !next.evaluate(arcCase.side));
  EXPECT_EQ(arcs[1].sense, Sense::negative);
  for (const auto& arcCase : arcs[1].cases) EXPECT_TRUE(arcCase.outputRising);
  std::cout << "arcs: with Q = IQ_N the clear is " << senseName(arcs[1].sense) << " and raises Q\n";
}

// flopConstraints

TEST(Sequential, TimingChecksOfTheScanFlop) {
  auto specs = flopConstraints(flop());
  for (const auto& spec : specs)
    std::cout << "checks: " << constraintName(spec) << " to " << spec.related << ", " << spec.cases.size()
              << " cases, when \"" << spec.when << "\", sdf_cond \"" << spec.sdfCond << "\""
              << (spec.timed ? "" : ", untimed") << "\n";
  EXPECT_EQ(specs.size(), 4u * 3u + 2u + 3u);

  // Setup and hold of each data input, each edge, in its deciding states
  struct Expected {
    std::string pin, when, sdfCond;
  };
  for (const auto& expected :
       {Expected{"D", "!SCE", "SCE == 1'b0"}, Expected{"SCD", "SCE", "SCE == 1'b1"},
        Expected{"SCE", "(!D&SCD) | (D&!SCD)", "(D == 1'b0 && SCD == 1'b1) || (D == 1'b1 && SCD == 1'b0)"}})
    for (const char* type : {"setup_rising", "hold_rising"})
      for (bool rising : {true, false}) {
        const auto& spec = specOf(specs, expected.pin, type, rising);
        EXPECT_EQ(spec.related, "CLK");
        EXPECT_EQ(spec.when, expected.when) << constraintName(spec);
        EXPECT_EQ(spec.sdfCond, expected.sdfCond) << constraintName(spec);
        EXPECT_EQ(spec.cases.size(), 2u) << constraintName(spec);
        EXPECT_TRUE(spec.timed);
        for (const auto& state : spec.cases) {
          EXPECT_TRUE(state.at("RESET_B"));
          EXPECT_EQ(state.count(expected.pin), 0u);
          EXPECT_EQ(state.count("CLK"), 0u);
        }
      }

  // Recovery is timed, removal is judged on the output staying low
  const auto& recovery = specOf(specs, "RESET_B", "recovery_rising", true);
  const auto& removal = specOf(specs, "RESET_B", "removal_rising", true);
  EXPECT_TRUE(recovery.timed);
  EXPECT_FALSE(removal.timed);
  EXPECT_EQ(recovery.related, "CLK");
  EXPECT_EQ(recovery.cases.size(), 4u);
  EXPECT_EQ(removal.cases.size(), 4u);
  Function next(flop().ff->nextState->text());
  for (const auto& state : recovery.cases) EXPECT_TRUE(next.evaluate(state));

  // Pulse widths: CLK high and low, RESET_B low
  const auto& high = specOf(specs, "CLK", "min_pulse_width", true);
  const auto& low = specOf(specs, "CLK", "min_pulse_width", false);
  const auto& clear = specOf(specs, "RESET_B", "min_pulse_width", false);
  EXPECT_EQ(high.cases.size(), 4u);
  EXPECT_EQ(low.cases.size(), 4u);
  EXPECT_EQ(clear.cases.size(), 2u);
  EXPECT_EQ(clear.related, "RESET_B");
  EXPECT_THROW(specOf(specs, "RESET_B", "min_pulse_width", true), Error);
  EXPECT_EQ(constraintName(high), "CLK/min_pulse_width/rise_constraint");
}

// constraintPoint

TEST(Sequential, SetupAndHoldEdgesLieOffsetApart) {
  CellSpec cell = flop();
  auto specs = flopConstraints(cell);
  const double load = 0.005e-12;
  for (const char* type : {"setup_rising", "hold_rising"})
    for (double offset : {0.15, -0.08}) {
      const auto& spec = specOf(specs, "D", type, true);
      auto point = constraintPoint(cell, spec, 0, 0.1, 0.3, offset, load, vdd);
      double data = measuredCrossing(pwlOf("D", point.params));
      double clock = measuredCrossing(pwlOf("CLK", point.params));
      double apart = (std::string(type) == "setup_rising" ? clock - data : data - clock) * 1e9;
      std::cout << "point: " << point.id << ": D at " << data * 1e9 << " ns, CLK at " << clock * 1e9 << " ns, "
                << apart << " ns apart\n";
      EXPECT_NEAR(apart, offset, 1e-9);
      EXPECT_NEAR(point.params.at("t_reference"), clock, 1e-15);
      EXPECT_GT(point.params.at("ta_D"), 0.62e-9);
    }

  // Setup of a rising D stores a 1 from a stored 0; hold keeps the old 0 from a stored 1
  auto setup = constraintPoint(cell, specOf(specs, "D", "setup_rising", true), 0, 0.1, 0.3, 0.1, load, vdd);
  EXPECT_EQ(setup.params.at("q_start"), 0);
  EXPECT_EQ(setup.params.at("q_final"), 1);
  EXPECT_EQ(setup.params.at("timed"), 1);
  EXPECT_EQ(setup.params.at("l3_D"), 0);
  EXPECT_EQ(setup.params.at("la_D"), vdd);
  auto hold = constraintPoint(cell, specOf(specs, "D", "hold_rising", true), 0, 0.1, 0.3, 0.1, load, vdd);
  EXPECT_EQ(hold.params.at("q_start"), 1);
  EXPECT_EQ(hold.params.at("q_final"), 0);
  auto setupFall = constraintPoint(cell, specOf(specs, "D", "setup_rising", false), 0, 0.1, 0.3, 0.1, load, vdd);
  EXPECT_EQ(setupFall.params.at("q_start"), 1);
  EXPECT_EQ(setupFall.params.at("q_final"), 0);
  EXPECT_EQ(setupFall.params.at("load_Q"), load);
  EXPECT_EQ(setupFall.vectors, std::vector<std::string>{"v(Q)"});
  EXPECT_THROW(constraintPoint(cell, specOf(specs, "D", "setup_rising", true), 2, 0.1, 0.3, 0.1, load, vdd), Error);
}

TEST(Sequential, RecoveryAndRemovalReleaseTheClear) {
  CellSpec cell = flop();
  auto specs = flopConstraints(cell);
  for (const char* type : {"recovery_rising", "removal_rising"}) {
    bool recovery = std::string(type) == "recovery_rising";
    const auto& spec = specOf(specs, "RESET_B", type, true);
    auto point = constraintPoint(cell, spec, 1, 0.2, 0.05, 0.12, 0.005e-12, vdd);
    auto clear = pwlOf("RESET_B", point.params);
    double release = measuredCrossing(clear);
    double clock = measuredCrossing(pwlOf("CLK", point.params));
    double apart = (recovery ? clock - release : release - clock) * 1e9;
    std::cout << "point: " << point.id << ": RESET_B released at " << release * 1e9 << " ns, CLK at " << clock * 1e9
              << " ns, " << apart << " ns apart; q " << point.params.at("q_start") << " to "
              << point.params.at("q_final") << (point.params.at("timed") > 0.5 ? ", timed" : ", untimed") << "\n";
    EXPECT_NEAR(apart, 0.12, 1e-9);
    EXPECT_NEAR(point.params.at("t_reference"), clock, 1e-15);
    // The clear stays asserted through the whole preset
    EXPECT_LT(clear.at(0.3e-9), 0.01);
    EXPECT_LT(clear.at(0.62e-9), 0.01);
    EXPECT_GT(clear.at(clear.time.back()), vdd - 0.01);
    EXPECT_EQ(point.params.at("q_start"), 0);
    EXPECT_EQ(point.params.at("q_final"), recovery ? 1 : 0);
    EXPECT_EQ(point.params.at("timed"), recovery ? 1 : 0);
  }
}

TEST(Sequential, NarrowPulseBecomesATriangle) {
  CellSpec cell = flop();
  auto specs = flopConstraints(cell);
  const double pinSlew = 0.3, ramp = pinSlew / 0.6;
  struct Case {
    std::string pin;
    bool rising;
    double width;
  };
  for (const auto& pulse : {Case{"CLK", true, 0.1}, Case{"CLK", true, 0.8}, Case{"CLK", false, 0.2},
                            Case{"RESET_B", false, 0.3}, Case{"RESET_B", false, 0.6}}) {
    const auto& spec = specOf(specs, pulse.pin, "min_pulse_width", pulse.rising);
    auto point = constraintPoint(cell, spec, 0, pinSlew, pinSlew, pulse.width, 0.005e-12, vdd);
    auto wave = pwlOf(pulse.pin, point.params);
    double first = measuredCrossing(wave, 0), second = measuredCrossing(wave, 1);
    double share = std::min(1.0, (ramp + pulse.width) / (2 * ramp));
    double swing = pulse.rising ? wave.peak(0.62e-9) : vdd - wave.trough(0.62e-9);
    std::cout << "point: " << point.id << ": 50% points " << (second - first) * 1e9 << " ns apart, peak at "
              << swing / vdd << " of the swing (expected " << share << ")\n";
    // The second ramp of a triangle starts 1 fs after the peak
    EXPECT_NEAR((second - first) * 1e9, pulse.width, 1e-5);
    EXPECT_NEAR(swing / vdd, share, 1e-9);
    EXPECT_EQ(wave.crossings(vdd / 2).size(), pulse.pin == "RESET_B" ? 3u : 2u);

    // A low clock pulse stores on its closing edge; every other pulse is timed from its opening edge
    double reference = pulse.pin == "CLK" && !pulse.rising ? second : first;
    EXPECT_NEAR(point.params.at("t_reference"), reference, 1e-15);
    bool clockPulse = pulse.pin == "CLK";
    EXPECT_EQ(point.params.at("q_start"), clockPulse ? 0 : 1);
    EXPECT_EQ(point.params.at("q_final"), clockPulse ? 1 : 0);
    EXPECT_EQ(point.params.at("timed"), 1);
  }
}

// constraintTrial

namespace {

spice::Point trialPoint(bool start, bool final, bool timed, double reference) {
  spice::Point point;
  point.id = "trial";
  point.params = {{"q_start", start ? 1.0 : 0.0}, {"q_final", final ? 1.0 : 0.0}, {"timed", timed ? 1.0 : 0.0},
                  {"t_reference", reference}};
  return point;
}

spice::Waveform waveOf(const std::vector<double>& time, const std::vector<double>& volts) {
  spice::Waveform wave;
  wave.names = {"v(Q)"};
  wave.time = time;
  wave.columns = {volts};
  return wave;
}

std::string describe(const Trial& trial) {
  return std::string(trial.right ? "right" : "wrong") +
         (trial.delay ? ", delay " + std::to_string(*trial.delay) + " ns" : ", no delay");
}

}

TEST(Sequential, TrialTakesTheLastCrossing) {
  Thresholds thresholds;
  // Q rises through 0.9 V at 1.05 ns, dips below it, and rises through it again at 1.45 ns
  std::vector<double> time = {0, 1.0e-9, 1.1e-9, 1.2e-9, 1.4e-9, 1.5e-9, 2.0e-9};
  std::vector<double> volts = {0, 0, 1.8, 0.4, 0.4, 1.4, 1.8};
  Trial glitch = constraintTrial(trialPoint(false, true, true, 0.5e-9), waveOf(time, volts), vdd, thresholds);
  std::cout << "trial: rising Q that crosses twice: " << describe(glitch) << "\n";
  EXPECT_TRUE(glitch.right);
  ASSERT_TRUE(glitch.delay);
  EXPECT_NEAR(*glitch.delay, 1.45 - 0.5, 1e-9);

  // A falling Q to the last crossing of 0.9 V
  std::vector<double> falling = {1.8, 1.8, 0.2, 1.2, 1.2, 0.1, 0};
  Trial fall = constraintTrial(trialPoint(true, false, true, 0.5e-9), waveOf(time, falling), vdd, thresholds);
  std::cout << "trial: falling Q that crosses twice: " << describe(fall) << "\n";
  ASSERT_TRUE(fall.delay);
  EXPECT_NEAR(*fall.delay, 1.4 + 0.3 / 1.1 * 0.1 - 0.5, 1e-9);
}

TEST(Sequential, TrialJudgesTheFinalLevel) {
  Thresholds thresholds;
  std::vector<double> time = {0, 1.0e-9, 1.2e-9, 2.0e-9};
  auto rising = [&](double end) {
    return constraintTrial(trialPoint(false, true, true, 0.5e-9), waveOf(time, {0, 0, end, end}), vdd, thresholds);
  };
  // Within 10% of the rail, 1.62 V
  Trial inside = rising(1.63), outside = rising(1.61), middle = rising(1.0);
  std::cout << "trial: Q ends at 1.63 V: " << describe(inside) << "; 1.61 V: " << describe(outside)
            << "; 1.0 V: " << describe(middle) << "\n";
  EXPECT_TRUE(inside.right);
  EXPECT_FALSE(outside.right);
  EXPECT_FALSE(outside.delay);
  EXPECT_FALSE(middle.right);
  EXPECT_FALSE(middle.delay);

  auto falling = [&](double end) {
    return constraintTrial(trialPoint(true, false, true, 0.5e-9), waveOf(time, {vdd, vdd, end, end}), vdd, thresholds);
  };
  EXPECT_TRUE(falling(0.17).right);
  EXPECT_FALSE(falling(0.19).right);
}

TEST(Sequential, TrialRefusesAnEarlyOutput) {
  Thresholds thresholds;
  // Q crosses 0.9 V at 0.45 ns, before the clock's 50% point at 0.5 ns
  std::vector<double> time = {0, 0.4e-9, 0.5e-9, 2.0e-9};
  Trial early = constraintTrial(trialPoint(false, true, true, 0.5e-9), waveOf(time, {0, 0, 1.8, 1.8}), vdd, thresholds);
  Trial late = constraintTrial(trialPoint(false, true, true, 0.44e-9), waveOf(time, {0, 0, 1.8, 1.8}), vdd, thresholds);
  std::cout << "trial: Q at 0.45 ns against a reference at 0.5 ns: " << describe(early) << "; at 0.44 ns: "
            << describe(late) << "\n";
  EXPECT_FALSE(early.right);
  EXPECT_FALSE(early.delay);
  EXPECT_TRUE(late.right);
}

TEST(Sequential, UntimedTrialMustKeepItsOutput) {
  Thresholds thresholds;
  std::vector<double> time = {0, 1.0e-9, 1.1e-9, 1.2e-9, 2.0e-9};
  auto low = [&](double glitch) {
    return constraintTrial(trialPoint(false, false, false, 0.5e-9), waveOf(time, {0, 0, glitch, 0, 0}), vdd,
                           thresholds);
  };
  Trial through = low(0.901), below = low(0.899);
  std::cout << "trial: untimed Q glitching to 0.901 V: " << describe(through) << "; to 0.899 V: " << describe(below)
            << "\n";
  EXPECT_FALSE(through.right);
  EXPECT_TRUE(below.right);
  EXPECT_FALSE(below.delay);

  // A high output that dips through the threshold
  Trial dip = constraintTrial(trialPoint(true, true, false, 0.5e-9), waveOf(time, {vdd, vdd, 0.8, vdd, vdd}), vdd,
                              thresholds);
  EXPECT_FALSE(dip.right);
  EXPECT_THROW(constraintTrial(trialPoint(true, false, false, 0.5e-9), waveOf(time, {vdd, vdd, vdd, 0, 0}), vdd,
                               thresholds),
               Error);
}

TEST(Sequential, TrialRefusesBadInput) {
  Thresholds thresholds;
  std::vector<double> time = {0, 1.0e-9, 1.2e-9, 2.0e-9};
  std::string same = vorcc::testing::errorOf([&] {
    constraintTrial(trialPoint(true, true, true, 0.5e-9), waveOf(time, {vdd, vdd, vdd, vdd}), vdd, thresholds);
  });
  std::cout << "trial: timed with q_start equal to q_final: " << same << "\n";
  EXPECT_FALSE(same.empty());

  spice::Waveform empty = waveOf(time, {0, 0, vdd, vdd});
  empty.names.clear();
  empty.columns.clear();
  std::string missing = vorcc::testing::errorOf([&] {
    constraintTrial(trialPoint(false, true, true, 0.5e-9), empty, vdd, thresholds);
  });
  std::cout << "trial: no output column: " << missing << "\n";
  EXPECT_FALSE(missing.empty());

  spice::Waveform shorter = waveOf(time, {0, 0, vdd});
  EXPECT_FALSE(vorcc::testing::errorOf([&] {
    constraintTrial(trialPoint(false, true, true, 0.5e-9), shorter, vdd, thresholds);
  }).empty());

  spice::Point noReference = trialPoint(false, true, true, 0.5e-9);
  noReference.params.erase("t_reference");
  EXPECT_FALSE(vorcc::testing::errorOf([&] {
    constraintTrial(noReference, waveOf(time, {0, 0, vdd, vdd}), vdd, thresholds);
  }).empty());

  // A right final level with no crossing after a preset that never moved
  EXPECT_FALSE(vorcc::testing::errorOf([&] {
    constraintTrial(trialPoint(false, true, true, 0.5e-9), waveOf(time, {vdd, vdd, vdd, vdd}), vdd, thresholds);
  }).empty());
}

// constraintLookup

TEST(Sequential, CheckLookupOffTheGrid) {
  ConstraintResult table;
  table.grid = {{0.01, 0.5, 1.5}, {0.02, 0.4, 1.2}};
  table.values = {{0.11, 0.23, 0.37}, {0.07, 0.19, 0.31}, {0.05, 0.13, 0.29}};

  // Last interval of both axes: 1.0 ns is half of 0.5..1.5, 0.9 ns five eighths of 0.4..1.2
  double last = constraintLookup(table, 1.0, 0.9);
  double expectedLast = 0.5 * 0.375 * 0.19 + 0.5 * 0.625 * 0.31 + 0.5 * 0.375 * 0.13 + 0.5 * 0.625 * 0.29;
  // First interval: 0.1 ns is 0.09/0.49 of 0.01..0.5, 0.1 ns 0.08/0.38 of 0.02..0.4
  double first = constraintLookup(table, 0.1, 0.1);
  double r = 0.09 / 0.49, p = 0.08 / 0.38;
  double expectedFirst = (1 - r) * (1 - p) * 0.11 + (1 - r) * p * 0.23 + r * (1 - p) * 0.07 + r * p * 0.19;
  std::cout << "lookup: (1.0, 0.9) gives " << last << " ns, expected " << expectedLast << "; (0.1, 0.1) gives "
            << first << " ns, expected " << expectedFirst << "\n";
  EXPECT_NEAR(last, expectedLast, 1e-12);
  EXPECT_NEAR(first, expectedFirst, 1e-12);

  // Pulse widths run over the pin's own slew alone
  ConstraintResult pulse;
  pulse.grid = {{}, {0.02, 0.4, 1.2}};
  pulse.values = {{0.16, 0.21, 0.34}};
  double width = constraintLookup(pulse, 7.0, 0.9);
  std::cout << "lookup: pulse at 0.9 ns gives " << width << " ns\n";
  EXPECT_NEAR(width, 0.21 + 0.625 * (0.34 - 0.21), 1e-12);
  EXPECT_NEAR(constraintLookup(pulse, 0, 0.1), 0.16 + 0.08 / 0.38 * 0.05, 1e-12);
}

TEST(Sequential, CheckRange) {
  ConstraintSpec setup{"D", "CLK", "setup_rising", true, {}, "", "", true};
  auto [low, high] = constraintRange(setup, 0.3, 0.6);
  std::cout << "range: setup at 0.3 and 0.6 ns from " << low << " to " << high << " ns\n";
  EXPECT_NEAR(low, -2.0, 1e-12);
  EXPECT_NEAR(high, 2.5, 1e-12);
  ConstraintSpec pulse{"CLK", "CLK", "min_pulse_width", true, {}, "", "", true};
  auto [narrow, wide] = constraintRange(pulse, 9.0, 0.6);
  EXPECT_NEAR(narrow, 0.005, 1e-12);
  EXPECT_NEAR(wide, 3.5, 1e-12);
}
