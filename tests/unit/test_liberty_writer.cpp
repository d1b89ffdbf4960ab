// Liberty writer tests of sequential cells
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/reader.h"
#include "liberty/units.h"
#include "liberty/writer.h"
#include "test_support.h"

using vorcc::Error;
using vorcc::testing::errorOf;
namespace liberty = vorcc::liberty;

namespace {

const std::filesystem::path caseFile =
    std::filesystem::path(VORCC_SOURCE_DIR) / "tests/cases/liberty/sequential_case.lib";
const std::string caseCellName = "case_sdfrtp";

// Grids of the case cell (ns, pF)
const std::vector<double> clockSlews = {0.01, 0.2, 0.9};
const std::vector<double> dataSlews = {0.02, 0.3, 1.1};
const std::vector<double> resetSlews = {0.015, 0.25, 1.0};
const std::vector<double> loads = {0.0005, 0.012, 0.09};

liberty::Table2 table(const std::vector<double>& index1, const std::vector<double>& index2,
                      std::vector<std::vector<double>> values) {
  return {index1, index2, std::move(values)};
}

liberty::Table2 scaled(liberty::Table2 source, double factor, double offset) {
  for (auto& row : source.values)
    for (double& value : row) value = value * factor + offset;
  return source;
}

liberty::Table1 table(const std::vector<double>& index1, std::vector<double> values) {
  return {index1, std::move(values)};
}

// Made-up vectors that peak near the delay, positive for a rising output
liberty::CcsTable vectorsFor(const liberty::Table2& delay, const liberty::Table2& transition, bool rising) {
  liberty::CcsTable vectors;
  for (size_t i = 0; i < delay.index1.size(); ++i)
    for (size_t j = 0; j < delay.index2.size(); ++j) {
      const double slew = delay.index1[i], load = delay.index2[j];
      const double start = 0.5 * slew, width = transition.values[i][j];
      const double peak = (rising ? 1.5 : -1.5) * (load + 0.002) * 1.8 / width;
      liberty::CurrentVector vector;
      vector.slew = slew;
      vector.load = load;
      vector.referenceTime = start;
      vector.time = {start + 0.2 * delay.values[i][j], start + delay.values[i][j], start + delay.values[i][j] + width,
                     start + delay.values[i][j] + 2.5 * width};
      vector.current = {0.04 * peak, peak, 0.35 * peak, 0.015 * peak};
      vectors.vectors.push_back(vector);
    }
  return vectors;
}

liberty::ReceiverCapacitance receiverOn(const std::vector<double>& slews, double base) {
  liberty::ReceiverCapacitance receiver;
  receiver.c1Rise = table(slews, {base * 0.95, base * 0.97, base * 1.01});
  receiver.c1Fall = table(slews, {base * 0.93, base * 0.96, base * 0.99});
  receiver.c2Rise = table(slews, {base * 1.04, base * 1.07, base * 1.12});
  receiver.c2Fall = table(slews, {base * 1.02, base * 1.05, base * 1.09});
  return receiver;
}

liberty::ConstraintData check(const std::string& related, const std::string& type,
                              std::optional<liberty::Table2> rise, std::optional<liberty::Table2> fall) {
  liberty::ConstraintData constraint;
  constraint.relatedPin = related;
  constraint.timingType = type;
  constraint.riseConstraint = std::move(rise);
  constraint.fallConstraint = std::move(fall);
  return constraint;
}

liberty::ConstraintData pulse(const std::string& pin, std::optional<liberty::Table1> high,
                              std::optional<liberty::Table1> low) {
  liberty::ConstraintData constraint;
  constraint.relatedPin = pin;
  constraint.timingType = "min_pulse_width";
  constraint.risePulse = std::move(high);
  constraint.fallPulse = std::move(low);
  return constraint;
}

liberty::InputPowerData inputPower(const std::vector<double>& slews, double rise, double fall,
                                   const std::string& when = "") {
  return {when, table(slews, {rise, rise * 1.013, rise * 1.061}), table(slews, {fall, fall * 0.991, fall * 1.043})};
}

liberty::InputPinData input(const std::string& name, double rise, double fall) {
  liberty::InputPinData pin;
  pin.name = name;
  pin.riseCapacitance = rise;
  pin.fallCapacitance = fall;
  return pin;
}

// A scan flip-flop with an active-low reset, every number made up
liberty::CellData caseCell() {
  liberty::CellData cell;
  cell.name = caseCellName;
  cell.area = 31.5;
  cell.leakage = {{"!CLK&!D&!SCD&!SCE&RESET_B", 0.0173456789}, {"CLK&D&!SCD&!SCE&RESET_B", 0.0091234567},
                  {"!CLK&D&SCD&SCE&!RESET_B", 0.0187654321}};
  cell.ff = liberty::FlipFlopData{"IQ", "IQ_N", "CLK", "(D&!SCE) | (SCD&SCE)", "!RESET_B", ""};

  // Data checks against CLK, index_1 the clock slew and index_2 the data slew
  const liberty::Table2 setupRise = table(clockSlews, dataSlews,
                                          {{0.1123456789, 0.1587654321, 0.2934567812},
                                           {0.0712345678, 0.1198765432, 0.2487654329},
                                           {0.0231987654, 0.0745678912, 0.2098765431}});
  const liberty::Table2 setupFall = table(clockSlews, dataSlews,
                                          {{0.1534567891, 0.2076543219, 0.3687654321},
                                           {0.1089876543, 0.1643219876, 0.3212345678},
                                           {0.0567891234, 0.1134567891, 0.2798765432}});
  const liberty::Table2 holdRise = table(clockSlews, dataSlews,
                                         {{-0.0434567891, -0.0876543219, -0.2012345678},
                                          {0.0123456789, -0.0398765432, -0.1543219876},
                                          {0.0765432198, 0.0212345678, -0.0987654321}});
  const liberty::Table2 holdFall = table(clockSlews, dataSlews,
                                         {{-0.0612345678, -0.1134567891, -0.2456789123},
                                          {-0.0087654321, -0.0612345987, -0.1898765432},
                                          {0.0498765432, -0.0034567891, -0.1376543219}});

  liberty::InputPinData clock = input("CLK", 0.0017654321, 0.0016543219);
  clock.clock = true;
  clock.constraints = {pulse("CLK", table(clockSlews, {0.1512345678, 0.2198765432, 0.4876543219}),
                             table(clockSlews, {0.2234567891, 0.2987654321, 0.5912345678}))};
  clock.power = {inputPower(clockSlews, 0.0184567891, 0.0296543219)};

  liberty::InputPinData data = input("D", 0.0015987654, 0.0015123456);
  data.receiver = receiverOn(dataSlews, 0.0015432198);
  data.constraints = {check("CLK", "setup_rising", setupRise, setupFall),
                      check("CLK", "hold_rising", holdRise, holdFall)};
  data.power = {inputPower(dataSlews, 0.0023456789, 0.0031234567)};

  // Scan pins. SCD's when group holds less than its default group, as a state under a slowest-state default does.
  liberty::InputPinData scanData = input("SCD", 0.0018765432, 0.0017890123);
  scanData.constraints = {check("CLK", "setup_rising", scaled(setupRise, 1.07, 0.004), scaled(setupFall, 1.05, 0.003)),
                          check("CLK", "hold_rising", scaled(holdRise, 1.03, -0.002), scaled(holdFall, 1.02, -0.001))};
  liberty::ConstraintData scanSelected =
      check("CLK", "setup_rising", scaled(setupRise, 1.05, 0.002), scaled(setupFall, 1.03, 0.001));
  scanSelected.when = "SCE";
  scanSelected.sdfCond = "SCE == 1'b1";
  scanData.constraints.push_back(scanSelected);
  scanData.power = {inputPower(dataSlews, 0.0024567891, 0.0032345678)};

  liberty::InputPinData scanEnable = input("SCE", 0.0034567891, 0.0033456789);
  scanEnable.constraints = {
      check("CLK", "setup_rising", scaled(setupRise, 1.21, 0.011), scaled(setupFall, 1.19, 0.012)),
      check("CLK", "hold_rising", scaled(holdRise, 1.11, -0.004), scaled(holdFall, 1.13, -0.003))};
  scanEnable.power = {inputPower(dataSlews, 0.0041234567, 0.0052345678, "SCD"),
                      inputPower(dataSlews, 0.0043456789, 0.0054567891, "!SCD")};

  // Reset recovery and removal hold a rising reset only
  liberty::InputPinData reset = input("RESET_B", 0.0035123456, 0.0035432198);
  reset.constraints = {check("CLK", "recovery_rising",
                             table(clockSlews, resetSlews,
                                   {{0.2012345678, 0.2498765432, 0.3876543219},
                                    {0.1587654321, 0.2123456789, 0.3498765432},
                                    {0.1012345678, 0.1587654329, 0.3012345678}}),
                             std::nullopt),
                       check("CLK", "removal_rising",
                             table(clockSlews, resetSlews,
                                   {{-0.1234567891, -0.1698765432, -0.2987654321},
                                    {-0.0765432198, -0.1234567819, -0.2512345678},
                                    {-0.0212345678, -0.0687654321, -0.1998765432}}),
                             std::nullopt),
                       pulse("RESET_B", std::nullopt, table(resetSlews, {0.3012345678, 0.3698765432, 0.6123456789}))};
  reset.power = {inputPower(resetSlews, 0.0012345678, 0.0019876543)};
  cell.inputs = {clock, data, reset, scanData, scanEnable};

  // Q from CLK and from the reset
  liberty::ArcData clocked;
  clocked.relatedPin = "CLK";
  clocked.timingSense = "non_unate";
  clocked.timingType = "rising_edge";
  clocked.cellRise = table(clockSlews, loads,
                           {{0.3012345678, 0.3567891234, 0.6789123456},
                            {0.3398765432, 0.3954321987, 0.7187654321},
                            {0.4123456789, 0.4698765432, 0.7954321876}});
  clocked.riseTransition = table(clockSlews, loads,
                                 {{0.0312345678, 0.0912345678, 0.6123456789},
                                  {0.0334567891, 0.0934567891, 0.6145678912},
                                  {0.0398765432, 0.0987654321, 0.6198765432}});
  clocked.cellFall = table(clockSlews, loads,
                           {{0.3398765432, 0.3887654321, 0.6012345678},
                            {0.3712345678, 0.4212345678, 0.6345678912},
                            {0.4456789123, 0.4967891234, 0.7098765432}});
  clocked.fallTransition = table(clockSlews, loads,
                                 {{0.0256789123, 0.0687654321, 0.4123456789},
                                  {0.0278912345, 0.0709876543, 0.4145678912},
                                  {0.0334567891, 0.0765432198, 0.4201234567}});
  clocked.currentRise = vectorsFor(clocked.cellRise, clocked.riseTransition, true);
  clocked.currentFall = vectorsFor(clocked.cellFall, clocked.fallTransition, false);

  liberty::ArcData cleared;
  cleared.relatedPin = "RESET_B";
  cleared.timingSense = "positive_unate";
  cleared.timingType = "clear";
  cleared.rise = false;
  cleared.cellFall = table(resetSlews, loads,
                           {{0.2512345678, 0.2987654321, 0.5123456789},
                            {0.2898765432, 0.3376543219, 0.5512345678},
                            {0.3698765432, 0.4187654321, 0.6323456789}});
  cleared.fallTransition = table(resetSlews, loads,
                                 {{0.0245678912, 0.0676543219, 0.4109876543},
                                  {0.0267891234, 0.0698765432, 0.4132198765},
                                  {0.0323456789, 0.0754321987, 0.4187654321}});
  cleared.currentFall = vectorsFor(cleared.cellFall, cleared.fallTransition, false);

  liberty::PowerData clockPower;
  clockPower.relatedPin = "CLK";
  clockPower.risePower = scaled(clocked.cellRise, 0.061, 0.0012);
  clockPower.fallPower = scaled(clocked.cellFall, 0.058, 0.0011);
  liberty::PowerData resetPower;
  resetPower.relatedPin = "RESET_B";
  resetPower.rise = false;
  resetPower.fallPower = scaled(cleared.cellFall, 0.043, 0.0009);

  liberty::OutputPinData q;
  q.name = "Q";
  q.function = "IQ";
  q.arcs = {clocked, cleared};
  q.power = {clockPower, resetPower};
  cell.outputs = {q};
  return cell;
}

// Made-up library header in ns, pF, mA and nW
liberty::HeaderInfo caseHeader() {
  liberty::HeaderInfo header;
  header.source = "made-up test header";
  header.libraryName = "sequential_case";
  header.delayModel = "table_lookup";
  header.inputThresholdRise = header.inputThresholdFall = 50;
  header.outputThresholdRise = header.outputThresholdFall = 50;
  header.slewLowerRise = header.slewLowerFall = 20;
  header.slewUpperRise = header.slewUpperFall = 80;
  header.slewDerate = 1;
  header.timeUnit = {1, "ns"};
  header.voltageUnit = {1, "V"};
  header.currentUnit = {1, "mA"};
  header.pullingResistanceUnit = {1, "kohm"};
  header.leakagePowerUnit = {1, "nW"};
  header.capacitiveLoadUnit = {1, "pf"};
  header.nomProcess = 1;
  header.nomVoltage = 1.8;
  header.nomTemperature = 25;
  header.defaultOperatingConditions = "case_op";
  header.operatingConditions = {"case_op", 1, 1.8, 25, "balanced_tree"};
  header.voltageMaps = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
  return header;
}

// A library of one cell text, with the sized templates that it names
std::string withHeader(const std::string& cellText) {
  return liberty::writeLibraryHeader(caseHeader(), "sequential_case", liberty::sizedTemplates({cellText})) + cellText +
         "}\n";
}

std::string caseLibrary() {
  return "/* Made-up test data from no characterisation run, written by tests/unit/test_liberty_writer.cpp "
         "(VORCC_REWRITE_CASES=1 rewrites it) */\n" +
         withHeader(liberty::writeCell(caseCell(), caseHeader()));
}

// Header with the voltage maps the writer asks for
liberty::HeaderInfo supplies() {
  liberty::HeaderInfo header;
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"}) header.voltageMaps.push_back({supply, 1.8});
  return header;
}

// A value as it comes back through the cell files' seven digits
double seven(double value) { return liberty::parseNumber(liberty::formatNumber(value, 7)); }

void expectWritten(const liberty::Table2& got, const liberty::Table2& want, const std::string& what) {
  ASSERT_EQ(got.index1.size(), want.index1.size()) << what;
  ASSERT_EQ(got.index2.size(), want.index2.size()) << what;
  ASSERT_EQ(got.values.size(), want.values.size()) << what;
  for (size_t i = 0; i < want.index1.size(); ++i) EXPECT_EQ(got.index1[i], seven(want.index1[i])) << what;
  for (size_t j = 0; j < want.index2.size(); ++j) EXPECT_EQ(got.index2[j], seven(want.index2[j])) << what;
  for (size_t i = 0; i < want.values.size(); ++i) {
    ASSERT_EQ(got.values[i].size(), want.values[i].size()) << what;
    for (size_t j = 0; j < want.values[i].size(); ++j) EXPECT_EQ(got.values[i][j], seven(want.values[i][j])) << what;
  }
}

void expectWritten(const liberty::Table1& got, const liberty::Table1& want, const std::string& what) {
  ASSERT_EQ(got.index1.size(), want.index1.size()) << what;
  ASSERT_EQ(got.values.size(), want.values.size()) << what;
  for (size_t i = 0; i < want.index1.size(); ++i) {
    EXPECT_EQ(got.index1[i], seven(want.index1[i])) << what;
    EXPECT_EQ(got.values[i], seven(want.values[i])) << what;
  }
}

const liberty::InputPinData& inputOf(const liberty::CellData& cell, const std::string& name) {
  for (const auto& pin : cell.inputs)
    if (pin.name == name) return pin;
  throw Error("case cell has no input " + name);
}

// Body of the first group that starts with the header, braces matched
std::string groupText(const std::string& text, const std::string& header, size_t from = 0) {
  size_t start = text.find(header, from);
  if (start == std::string::npos) throw Error("no group " + header);
  int depth = 0;
  for (size_t at = text.find('{', start); at < text.size(); ++at) {
    if (text[at] == '{') ++depth;
    if (text[at] == '}' && --depth == 0) return text.substr(start, at + 1 - start);
  }
  throw Error("unclosed group " + header);
}

// The one group of a pin that starts with the header and holds the line
std::string pinGroup(const std::string& text, const std::string& pin, const std::string& header,
                     const std::string& line) {
  const std::string body = groupText(text, "pin (\"" + pin + "\")");
  std::string found;
  for (size_t at = body.find(header); at != std::string::npos; at = body.find(header, at + 1)) {
    const std::string group = groupText(body, header, at);
    if (group.find(line) == std::string::npos) continue;
    if (!found.empty()) throw Error("pin " + pin + " has several " + header + " groups with " + line);
    found = group;
  }
  if (found.empty()) throw Error("pin " + pin + " has no " + header + " group with " + line);
  return found;
}

std::string timingGroup(const std::string& text, const std::string& pin, const std::string& type) {
  return pinGroup(text, pin, "timing ()", "timing_type : " + type + ";");
}

double numberAttribute(const std::string& text, const std::string& name) {
  const std::string key = name + " : ";
  const size_t at = text.find(key);
  if (at == std::string::npos) throw Error("no " + name);
  return liberty::parseNumber(text.substr(at + key.size(), text.find(';', at) - at - key.size()));
}

// Two cells sharing a clock: D with constraints only, E with a delay arc to Q
liberty::CellData maxTransitionCell(double setupData, double holdData, double setupClock, double holdClock,
                                    double arcClock) {
  auto grid = [](double last) { return std::vector<double>{0.01, last / 2, last}; };
  auto square = [](const std::vector<double>& rows, const std::vector<double>& columns) {
    return table(rows, columns, {{0.11, 0.12, 0.14}, {0.15, 0.17, 0.2}, {0.22, 0.25, 0.31}});
  };
  liberty::CellData cell = caseCell();
  liberty::InputPinData& data = cell.inputs[1];
  data.receiver.reset();
  data.constraints = {check("CLK", "setup_rising", square(grid(setupClock), grid(setupData)), std::nullopt),
                      check("CLK", "hold_rising", std::nullopt, square(grid(holdClock), grid(holdData)))};
  cell.inputs[0].constraints.clear();
  cell.inputs.resize(2);
  liberty::ArcData& clocked = cell.outputs[0].arcs[0];
  clocked.cellRise.index1 = clocked.riseTransition.index1 = clocked.cellFall.index1 = clocked.fallTransition.index1 =
      grid(arcClock);
  clocked.currentRise = vectorsFor(clocked.cellRise, clocked.riseTransition, true);
  clocked.currentFall = vectorsFor(clocked.cellFall, clocked.fallTransition, false);
  cell.outputs[0].arcs.resize(1);
  cell.outputs[0].power.resize(1);
  cell.ff->clear.clear();
  return cell;
}

}

TEST(LibertyWriter, SequentialCellReadsBackEqual) {
  std::cout << "writing the case flip-flop and reading it back through seven digits\n";
  const liberty::CellData cell = caseCell();
  const std::string text = withHeader(liberty::writeCell(cell, caseHeader()));
  const liberty::CellModel model = liberty::readLibraryText(text, "sequential_case.lib").cell(caseCellName);

  // Rounding to seven digits must bite on these values, or the comparison below proves nothing
  EXPECT_NE(seven(0.1123456789), 0.1123456789);

  std::cout << "  ff group\n";
  ASSERT_TRUE(model.ff.has_value());
  EXPECT_EQ(model.ff->state, "IQ");
  EXPECT_EQ(model.ff->stateNegated, "IQ_N");
  EXPECT_EQ(model.ff->clockedOn, "CLK");
  EXPECT_EQ(model.ff->nextState, "(D&!SCE) | (SCD&SCE)");
  EXPECT_EQ(model.ff->clear, "!RESET_B");
  EXPECT_EQ(model.ff->preset, "");
  EXPECT_NE(text.find("    ff (\"IQ\",\"IQ_N\") {\n      clocked_on : \"CLK\";\n"), std::string::npos);
  EXPECT_EQ(text.find("preset"), std::string::npos);
  EXPECT_LT(text.find("    ff ("), text.find("pg_pin"));

  std::cout << "  clock flags and input pins\n";
  EXPECT_TRUE(model.pin("CLK").clock);
  for (const char* name : {"D", "RESET_B", "SCD", "SCE", "Q"}) EXPECT_FALSE(model.pin(name).clock) << name;
  EXPECT_EQ(model.pin("Q").direction, "output");
  EXPECT_EQ(model.pin("D").riseCapacitance, seven(0.0015987654));
  expectWritten(model.pin("D").receiver->c2Fall, inputOf(cell, "D").receiver->c2Fall, "D receiver");

  std::cout << "  every check group, in the order written\n";
  for (const liberty::InputPinData& pin : cell.inputs) {
    std::vector<const liberty::TimingArc*> read;
    for (const liberty::TimingArc& arc : model.arcs)
      if (arc.pin == pin.name) read.push_back(&arc);
    ASSERT_EQ(read.size(), pin.constraints.size()) << pin.name;
    for (size_t k = 0; k < read.size(); ++k) {
      const liberty::ConstraintData& want = pin.constraints[k];
      const liberty::TimingArc& got = *read[k];
      const std::string what = pin.name + " " + want.timingType + " " + want.when;
      std::cout << "    " << what << "\n";
      EXPECT_EQ(got.relatedPin, want.relatedPin) << what;
      EXPECT_EQ(got.timingType, want.timingType) << what;
      EXPECT_EQ(got.when, want.when) << what;
      EXPECT_FALSE(got.cellRise || got.cellFall || got.currentRise || got.currentFall) << what;
      for (auto [gotTable, wantTable] : {std::pair{&got.riseConstraint, &want.riseConstraint},
                                         std::pair{&got.fallConstraint, &want.fallConstraint}}) {
        ASSERT_EQ(gotTable->has_value(), wantTable->has_value()) << what;
        if (*wantTable) expectWritten(**gotTable, **wantTable, what);
      }
      for (auto [gotTable, wantTable] :
           {std::pair{&got.risePulse, &want.risePulse}, std::pair{&got.fallPulse, &want.fallPulse}}) {
        ASSERT_EQ(gotTable->has_value(), wantTable->has_value()) << what;
        if (*wantTable) expectWritten(**gotTable, **wantTable, what);
      }
    }
  }
  EXPECT_NE(text.find("when : \"SCE\";\n        sdf_cond : \"SCE == 1'b1\";"), std::string::npos);

  std::cout << "  arc lookups by timing type\n";
  EXPECT_THROW(model.arc("D", "CLK"), Error);
  EXPECT_EQ(model.arcsBetween("D", "CLK").size(), 2u);
  EXPECT_EQ(model.arc("D", "CLK", "hold_rising").timingType, "hold_rising");
  EXPECT_THROW(model.arc("SCD", "CLK", "setup_rising"), Error);
  EXPECT_THROW(model.arc("D", "CLK", "recovery_rising"), Error);
  EXPECT_EQ(model.arc("CLK", "CLK", "min_pulse_width").risePulse->values.size(), 3u);

  std::cout << "  rising_edge and clear groups of Q\n";
  const liberty::ArcData& clocked = cell.outputs[0].arcs[0];
  const liberty::TimingArc& clockedRead = model.arc("Q", "CLK");
  EXPECT_EQ(clockedRead.timingType, "rising_edge");
  EXPECT_EQ(clockedRead.timingSense, "non_unate");
  expectWritten(*clockedRead.cellRise, clocked.cellRise, "CLK to Q cell_rise");
  expectWritten(*clockedRead.riseTransition, clocked.riseTransition, "CLK to Q rise_transition");
  expectWritten(*clockedRead.cellFall, clocked.cellFall, "CLK to Q cell_fall");
  expectWritten(*clockedRead.fallTransition, clocked.fallTransition, "CLK to Q fall_transition");
  EXPECT_EQ(clockedRead.currentRise->vectors.size(), 9u);
  EXPECT_EQ(clockedRead.currentFall->at(0.9, 0.09).current[1], seven(clocked.currentFall.vectors[8].current[1]));
  const liberty::TimingArc& clearRead = model.arc("Q", "RESET_B", "clear");
  EXPECT_EQ(clearRead.timingSense, "positive_unate");
  EXPECT_FALSE(clearRead.cellRise || clearRead.riseTransition || clearRead.currentRise);
  expectWritten(*clearRead.cellFall, cell.outputs[0].arcs[1].cellFall, "RESET_B to Q cell_fall");
  EXPECT_EQ(clearRead.currentFall->vectors.size(), 9u);

  std::cout << "  internal power of the inputs, through the parser\n";
  const liberty::Group library = liberty::parse(text, "sequential_case.lib");
  const liberty::Group& cellGroup = library.requireChild("cell", caseCellName);
  for (const liberty::InputPinData& pin : cell.inputs) {
    const std::vector<const liberty::Group*> groups =
        cellGroup.requireChild("pin", pin.name).children("internal_power");
    ASSERT_EQ(groups.size(), pin.power.size()) << pin.name;
    for (size_t k = 0; k < groups.size(); ++k) {
      const liberty::Group& group = *groups[k];
      const liberty::Attribute* when = group.findSimple("when");
      EXPECT_EQ(when ? when->value : "", pin.power[k].when) << pin.name;
      EXPECT_EQ(group.findSimple("related_pin"), nullptr) << pin.name;
      for (auto [type, want] : {std::pair{"rise_power", &pin.power[k].risePower},
                                std::pair{"fall_power", &pin.power[k].fallPower}}) {
        const liberty::Group& power = group.requireChild(type, "vorcc_power_input_3");
        const std::vector<std::vector<double>> index = liberty::parseNumberRows(power.requireComplex("index_1"));
        const std::vector<std::vector<double>> values = liberty::parseNumberRows(power.requireComplex("values"));
        ASSERT_EQ(index.size(), 1u);
        ASSERT_EQ(values.size(), 1u);
        expectWritten(liberty::Table1{index[0], values[0]}, *want, pin.name + " " + type);
      }
    }
  }
}

TEST(LibertyWriter, ClearGroupWritesNoRiseTable) {
  std::cout << "writing the clear group and the reset's power to Q with the fall only\n";
  const std::string text = liberty::writeCell(caseCell(), supplies());
  const std::string clear = timingGroup(text, "Q", "clear");
  std::cout << clear.substr(0, clear.find("cell_fall")) << "...\n";
  for (const char* absent : {"cell_rise", "rise_transition", "output_current_rise"})
    EXPECT_EQ(clear.find(absent), std::string::npos) << absent;
  for (const char* present : {"cell_fall", "fall_transition", "output_current_fall"})
    EXPECT_NE(clear.find(present), std::string::npos) << present;
  const std::string power = pinGroup(text, "Q", "internal_power ()", "related_pin : \"RESET_B\";");
  EXPECT_EQ(power.find("rise_power"), std::string::npos);
  EXPECT_NE(power.find("fall_power"), std::string::npos);

  std::cout << "refusing a clear group that leaves out the rise but holds rise tables\n";
  liberty::CellData stray = caseCell();
  stray.outputs[0].arcs[1].cellRise = stray.outputs[0].arcs[1].cellFall;
  std::string message = errorOf([&] { liberty::writeCell(stray, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("leaves out the rise edge"), std::string::npos);
  stray = caseCell();
  stray.outputs[0].power[1].risePower = stray.outputs[0].power[1].fallPower;
  EXPECT_NE(errorOf([&] { liberty::writeCell(stray, supplies()); }).find("edge it leaves out"), std::string::npos);
}

TEST(LibertyWriter, GroupWithNeitherEdgeFails) {
  std::cout << "refusing a timing group and a power group with neither output edge\n";
  liberty::CellData cell = caseCell();
  cell.outputs[0].arcs[1].fall = false;
  cell.outputs[0].arcs[1].cellFall = {};
  cell.outputs[0].arcs[1].fallTransition = {};
  cell.outputs[0].arcs[1].currentFall = {};
  std::string message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("holds neither output edge"), std::string::npos);

  cell = caseCell();
  cell.outputs[0].power[1].fall = false;
  cell.outputs[0].power[1].fallPower = {};
  message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("holds neither output edge"), std::string::npos);

  std::cout << "the rise alone is written\n";
  cell = caseCell();
  cell.outputs[0].arcs[1].timingType = "combinational";
  cell.outputs[0].arcs[1].rise = true;
  cell.outputs[0].arcs[1].fall = false;
  std::swap(cell.outputs[0].arcs[1].cellRise, cell.outputs[0].arcs[1].cellFall);
  std::swap(cell.outputs[0].arcs[1].riseTransition, cell.outputs[0].arcs[1].fallTransition);
  std::swap(cell.outputs[0].arcs[1].currentRise, cell.outputs[0].arcs[1].currentFall);
  const std::string group = timingGroup(liberty::writeCell(cell, supplies()), "Q", "combinational");
  EXPECT_NE(group.find("cell_rise"), std::string::npos);
  EXPECT_EQ(group.find("cell_fall"), std::string::npos);
  EXPECT_EQ(group.find("output_current_fall"), std::string::npos);
}

TEST(LibertyWriter, WhenNeedsSdfCondOnCheckGroups) {
  std::cout << "refusing a check group with a when and no sdf_cond, and the reverse\n";
  liberty::CellData cell = caseCell();
  liberty::ConstraintData& selected = cell.inputs[3].constraints[2];
  ASSERT_EQ(selected.when, "SCE");
  selected.sdfCond.clear();
  std::string message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("needs when and sdf_cond together"), std::string::npos);
  selected.sdfCond = "SCE == 1'b1";
  selected.when.clear();
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("needs when and sdf_cond together"),
            std::string::npos);

  std::cout << "refusing a delay group with an sdf_cond and no when\n";
  cell = caseCell();
  cell.outputs[0].arcs[0].sdfCond = "SCE == 1'b1";
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("sdf_cond without a when"), std::string::npos);
  cell.outputs[0].arcs[0].sdfCond.clear();
  cell.outputs[0].arcs[0].when = "SCE";
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("has no sdf_cond"), std::string::npos);
}

TEST(LibertyWriter, CheckGroupWithoutTableFails) {
  std::cout << "refusing check groups with no table, or with the other kind's table\n";
  liberty::CellData cell = caseCell();
  cell.inputs[1].constraints[0].riseConstraint.reset();
  cell.inputs[1].constraints[0].fallConstraint.reset();
  std::string message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("holds no table"), std::string::npos);

  cell = caseCell();
  cell.inputs[0].constraints[0].risePulse.reset();
  cell.inputs[0].constraints[0].fallPulse.reset();
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("holds no table"), std::string::npos);

  cell = caseCell();
  cell.inputs[0].constraints[0].riseConstraint = cell.inputs[1].constraints[0].riseConstraint;
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("two-dimensional"), std::string::npos);
  cell = caseCell();
  cell.inputs[1].constraints[0].risePulse = cell.inputs[0].constraints[0].risePulse;
  EXPECT_NE(errorOf([&] { liberty::writeCell(cell, supplies()); }).find("pulse width table"), std::string::npos);

  std::cout << "refusing a pulse table whose values do not fill its index, and an empty setup table\n";
  cell = caseCell();
  cell.inputs[0].constraints[0].fallPulse->values.pop_back();
  message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("min_pulse_width group of CLK to CLK, fall_constraint: 2 values for 3 index points"),
            std::string::npos);
  cell = caseCell();
  cell.inputs[1].constraints[1].fallConstraint = liberty::Table2{};
  message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("hold_rising group of D to CLK, fall_constraint: table"), std::string::npos);

  std::cout << "refusing input power whose values do not fill its index\n";
  cell = caseCell();
  cell.inputs[1].power[0].fallPower.values.push_back(0.003);
  message = errorOf([&] { liberty::writeCell(cell, supplies()); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find("internal power of input D, fall_power: 4 values for 3 index points"), std::string::npos);
}

TEST(LibertyWriter, WritesPulseAndSetupTables) {
  std::cout << "writing a min_pulse_width table over one axis and a setup table over two\n";
  const liberty::CellData cell = caseCell();
  const std::string text = liberty::writeCell(cell, supplies());
  const std::string pulseGroup = timingGroup(text, "CLK", "min_pulse_width");
  std::cout << pulseGroup << "\n";
  EXPECT_NE(pulseGroup.find("related_pin : \"CLK\";"), std::string::npos);
  EXPECT_NE(pulseGroup.find("rise_constraint (\"vorcc_pulse_3\") {\n          index_1 (\"0.01, 0.2, 0.9\");\n"
                            "          values (\"0.1512346, 0.2198765, 0.4876543\");\n        }"),
            std::string::npos);
  EXPECT_NE(pulseGroup.find("fall_constraint (\"vorcc_pulse_3\")"), std::string::npos);
  EXPECT_EQ(pulseGroup.find("index_2"), std::string::npos);
  EXPECT_NE(groupText(text, "pin (\"CLK\")").find("      clock : true;\n"), std::string::npos);

  const std::string setupGroup = timingGroup(text, "D", "setup_rising");
  std::cout << setupGroup << "\n";
  EXPECT_NE(setupGroup.find("rise_constraint (\"vorcc_constraint_3x3\") {\n          index_1 (\"0.01, 0.2, 0.9\");\n"
                            "          index_2 (\"0.02, 0.3, 1.1\");\n"),
            std::string::npos);
  EXPECT_NE(setupGroup.find("\"0.02319877, 0.07456789, 0.2098765\""), std::string::npos);
  EXPECT_EQ(setupGroup.find("when"), std::string::npos);
  EXPECT_EQ(groupText(text, "pin (\"D\")").find("clock"), std::string::npos);

  const std::string recovery = timingGroup(text, "RESET_B", "recovery_rising");
  EXPECT_NE(recovery.find("rise_constraint"), std::string::npos);
  EXPECT_EQ(recovery.find("fall_constraint"), std::string::npos);
  const std::string resetPulse = timingGroup(text, "RESET_B", "min_pulse_width");
  EXPECT_EQ(resetPulse.find("rise_constraint"), std::string::npos);
  EXPECT_NE(resetPulse.find("fall_constraint (\"vorcc_pulse_3\")"), std::string::npos);

  std::cout << "looking the setup table up off the grid in the last interval of both axes\n";
  const std::string library = withHeader(text);
  const liberty::Table2 setup =
      *liberty::readLibraryText(library, "sequential_case.lib").cell(caseCellName).arc("D", "CLK", "setup_rising")
           .riseConstraint;
  const double clockSlew = 0.63, dataSlew = 0.77;
  const double x = (clockSlew - 0.2) / (0.9 - 0.2), y = (dataSlew - 0.3) / (1.1 - 0.3);
  const auto& v = setup.values;
  const double expected = (1 - x) * (1 - y) * v[1][1] + (1 - x) * y * v[1][2] + x * (1 - y) * v[2][1] + x * y * v[2][2];
  std::cout << "  setup at clock " << clockSlew << " ns, data " << dataSlew
            << " ns: " << setup.lookup(clockSlew, dataSlew) << " ns, bilinear " << expected << " ns\n";
  EXPECT_NEAR(setup.lookup(clockSlew, dataSlew), expected, 1e-12);
  EXPECT_NE(v[1][1], v[1][2]);
  EXPECT_NE(v[2][1], v[2][2]);
  EXPECT_NE(v[1][1], v[2][1]);
  EXPECT_NE(v[1][2], v[2][2]);
}

TEST(LibertyWriter, MaxTransitionOfConstrainedPins) {
  std::cout << "max_transition of a data pin with checks only, and of the clock it names\n";
  struct Case {
    double setupData, holdData, setupClock, holdClock, arcClock;
    double data, clock;
  };
  const std::vector<Case> cases = {{1.2, 1.5, 0.7, 0.8, 0.9, 1.5, 0.9},
                                   {1.5, 1.2, 0.8, 0.7, 0.9, 1.5, 0.9},
                                   {1.1, 1.3, 1.4, 1.0, 0.9, 1.3, 1.4},
                                   {1.1, 1.3, 1.0, 1.4, 0.9, 1.3, 1.4},
                                   {1.1, 1.3, 1.0, 0.8, 1.25, 1.3, 1.25}};
  for (const Case& entry : cases) {
    const std::string text = liberty::writeCell(
        maxTransitionCell(entry.setupData, entry.holdData, entry.setupClock, entry.holdClock, entry.arcClock),
        supplies());
    const double data = numberAttribute(groupText(text, "pin (\"D\")"), "max_transition");
    const double clock = numberAttribute(groupText(text, "pin (\"CLK\")"), "max_transition");
    std::cout << "  D grids end " << entry.setupData << " and " << entry.holdData << ": " << data << "; CLK grids end "
              << entry.setupClock << ", " << entry.holdClock << " and " << entry.arcClock << ": " << clock << "\n";
    EXPECT_EQ(data, entry.data);
    EXPECT_EQ(clock, entry.clock);
  }

  std::cout << "a pulse table widens its own pin's limit\n";
  liberty::CellData cell = maxTransitionCell(1.1, 1.3, 1.0, 0.8, 0.9);
  cell.inputs[0].constraints = {pulse("CLK", table({0.01, 0.5, 1.7}, {0.1, 0.2, 0.4}), std::nullopt)};
  EXPECT_EQ(numberAttribute(groupText(liberty::writeCell(cell, supplies()), "pin (\"CLK\")"), "max_transition"), 1.7);

  std::cout << "an input timed by nothing has no max_transition\n";
  cell = maxTransitionCell(1.1, 1.3, 1.0, 0.8, 0.9);
  cell.inputs[1].constraints.clear();
  EXPECT_EQ(groupText(liberty::writeCell(cell, supplies()), "pin (\"D\")").find("max_transition"), std::string::npos);
}

TEST(LibertyWriter, MaxCapacitanceOverBothEdges) {
  std::cout << "max_capacitance of Q over the rising_edge group and the fall-only clear group, in both orders\n";
  for (const auto& [clocked, cleared] : {std::pair{0.09, 0.12}, std::pair{0.12, 0.09}}) {
    liberty::CellData cell = caseCell();
    liberty::ArcData& clockArc = cell.outputs[0].arcs[0];
    liberty::ArcData& clearArc = cell.outputs[0].arcs[1];
    clockArc.cellRise.index2.back() = clockArc.riseTransition.index2.back() = clocked;
    clockArc.cellFall.index2.back() = clockArc.fallTransition.index2.back() = clocked;
    clearArc.cellFall.index2.back() = clearArc.fallTransition.index2.back() = cleared;
    clockArc.currentRise = vectorsFor(clockArc.cellRise, clockArc.riseTransition, true);
    clockArc.currentFall = vectorsFor(clockArc.cellFall, clockArc.fallTransition, false);
    clearArc.currentFall = vectorsFor(clearArc.cellFall, clearArc.fallTransition, false);
    const double limit = numberAttribute(groupText(liberty::writeCell(cell, supplies()), "pin (\"Q\")"),
                                         "max_capacitance");
    std::cout << "  rising_edge grid ends " << clocked << " pF, clear grid " << cleared << " pF: " << limit << "\n";
    EXPECT_EQ(limit, 0.12);
  }
}

TEST(LibertyWriter, RefusesMisplacedSequentialGroups) {
  struct Case {
    const char* what;
    std::function<void(liberty::CellData&)> edit;
    const char* message;
  };
  const std::vector<Case> cases = {
      {"rising_edge on a cell without ff", [](liberty::CellData& cell) { cell.ff.reset(); }, "without an ff group"},
      {"rising_edge that is not non_unate",
       [](liberty::CellData& cell) { cell.outputs[0].arcs[0].timingSense = "positive_unate"; }, "not non_unate"},
      {"clear group of an ff without clear", [](liberty::CellData& cell) { cell.ff->clear.clear(); }, "has no clear"},
      {"clear of an active-low reset that is negative_unate",
       [](liberty::CellData& cell) { cell.outputs[0].arcs[1].timingSense = "negative_unate"; }, "not positive_unate"},
      {"clear of an active-high reset that is positive_unate",
       [](liberty::CellData& cell) { cell.ff->clear = "RESET_B"; }, "not negative_unate"},
      {"ff without next_state", [](liberty::CellData& cell) { cell.ff->nextState.clear(); }, "needs both state names"},
      {"unknown check type",
       [](liberty::CellData& cell) { cell.inputs[1].constraints[0].timingType = "nokit_rising"; }, "is not written"},
      {"pulse width related to another pin",
       [](liberty::CellData& cell) { cell.inputs[0].constraints[0].relatedPin = "D"; }, "related to its own pin"},
      {"setup related to its own pin",
       [](liberty::CellData& cell) { cell.inputs[1].constraints[0].relatedPin = "D"; }, "another input"},
      {"setup related to no input", [](liberty::CellData& cell) { cell.inputs[1].constraints[0].relatedPin = "Q"; },
       "another input"},
  };
  for (const Case& entry : cases) {
    liberty::CellData cell = caseCell();
    entry.edit(cell);
    const std::string message = errorOf([&] { liberty::writeCell(cell, supplies()); });
    std::cout << entry.what << ": " << message << "\n";
    EXPECT_NE(message.find(entry.message), std::string::npos) << entry.what;
  }
  EXPECT_NO_THROW(liberty::writeCell(caseCell(), supplies()));
}

TEST(LibertyReader, RefusesGarbledCheckGroups) {
  const std::string text = caseLibrary();
  auto rejected = [&](const std::string& what, const std::string& from, const std::string& to,
                      const std::string& expected) {
    const size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    std::string garbled = text;
    garbled.replace(at, from.size(), to);
    const std::string message = errorOf([&] { liberty::readLibraryText(garbled, "sequential_case.lib"); });
    std::cout << what << ": " << message << "\n";
    EXPECT_NE(message.find(expected), std::string::npos) << what;
  };
  EXPECT_NO_THROW(liberty::readLibraryText(text, "sequential_case.lib"));

  rejected("setup values short of their index", "\"0.1123457, 0.1587654, 0.2934568\"", "\"0.1123457, 0.1587654\"",
           "do not match its 3 x 3 indexes");
  rejected("setup values with a row too many", "\"0.02319877, 0.07456789, 0.2098765\" \\",
           "\"0.02319877, 0.07456789, 0.2098765\", \"1, 2, 3\" \\", "do not match its 3 x 3 indexes");
  rejected("pulse values short of their index", "values (\"0.1512346, 0.2198765, 0.4876543\");",
           "values (\"0.1512346, 0.2198765\");", "2 values for 3 index points");
  rejected("garbled pulse value", "values (\"0.1512346, 0.2198765, 0.4876543\");",
           "values (\"0.1512346, 0.21x98765, 0.4876543\");", "not a number: '0.21x98765'");
  rejected("setup over the input slew template", "rise_constraint (\"vorcc_constraint_3x3\")",
           "rise_constraint (\"vorcc_delay\")", "does not take");
  rejected("setup over a one-variable template", "rise_constraint (\"vorcc_constraint_3x3\")",
           "rise_constraint (\"vorcc_pulse\")", "needs 2");
  rejected("pulse over a two-variable template", "rise_constraint (\"vorcc_pulse_3\")",
           "rise_constraint (\"vorcc_constraint\")", "needs 1");
  rejected("constraint in a delay group", "timing_type : rising_edge;", "timing_type : combinational;\n"
           "        rise_constraint (\"vorcc_pulse\") {\n          values (\"1, 2\");\n        }",
           "which is no check");
  rejected("delay table in a check group", "timing_type : hold_rising;",
           "timing_type : hold_rising;\n        cell_rise (\"vorcc_delay\") {\n          values (\"1, 2\", \"3, 4\");\n"
           "        }",
           "cell_rise in a hold_rising group");
  rejected("second rise_constraint", "timing_type : recovery_rising;",
           "timing_type : recovery_rising;\n        rise_constraint (\"vorcc_constraint\") {\n"
           "          values (\"1, 2\", \"3, 4\");\n        }",
           "second rise_constraint");
  rejected("garbled clock flag", "clock : true;", "clock : yes;", "not true or false");
  rejected("ff without next_state", "      next_state : \"(D&!SCE) | (SCD&SCE)\";\n", "",
           "needs clocked_on and next_state");
  rejected("ff with one state name", "ff (\"IQ\",\"IQ_N\")", "ff (\"IQ\")", "two state names");
  rejected("second ff group", "    ff (\"IQ\",\"IQ_N\") {",
           "    ff (\"IQ2\",\"IQ2_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }\n"
           "    ff (\"IQ\",\"IQ_N\") {",
           "second ff group");
}

TEST(LibertyReader, ReadsSwappedAndPicosecondCheckTables) {
  std::cout << "reading a setup table on a template that puts the constrained pin first, in ps\n";
  const std::string text = R"(library ("ps_case") {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  current_unit : "1uA";
  lu_table_template (swapped) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (own_pulse) {
    variable_1 : constrained_pin_transition;
  }
  cell ("ps_flop") {
    pin ("CLK") {
      direction : input;
      clock : "true";
      capacitance : 2;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        fall_constraint (own_pulse) {
          index_1 ("10, 500");
          values ("150, 420");
        }
      }
    }
    pin ("D") {
      direction : input;
      clock : "false";
      capacitance : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (swapped) {
          index_1 ("20, 300, 1100");
          index_2 ("10, 900");
          values ("112, 23", "159, 75", "293, 210");
        }
      }
    }
  }
}
)";
  const liberty::CellModel cell = liberty::readLibraryText(text, "ps_case.lib").cell("ps_flop");
  EXPECT_TRUE(cell.pin("CLK").clock);
  EXPECT_FALSE(cell.pin("D").clock);
  const liberty::Table2& setup = *cell.arc("D", "CLK", "setup_rising").riseConstraint;
  EXPECT_EQ(setup.index1, (std::vector<double>{0.01, 0.9}));
  EXPECT_EQ(setup.index2, (std::vector<double>{0.02, 0.3, 1.1}));
  EXPECT_EQ(setup.values, (std::vector<std::vector<double>>{{0.112, 0.159, 0.293}, {0.023, 0.075, 0.21}}));
  const liberty::Table1& pulseTable = *cell.arc("CLK", "CLK", "min_pulse_width").fallPulse;
  EXPECT_EQ(pulseTable.index1, (std::vector<double>{0.01, 0.5}));
  EXPECT_EQ(pulseTable.values, (std::vector<double>{0.15, 0.42}));
  EXPECT_FALSE(cell.arc("CLK", "CLK", "min_pulse_width").risePulse.has_value());
}

TEST(LibertyReader, ReadsKitScanFlipFlop) {
  const std::filesystem::path kit = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "reading sky130_fd_sc_hd__sdfrtp_1 from " << kit << "\n";
  const std::string name = "sky130_fd_sc_hd__sdfrtp_1";
  const liberty::CellModel cell = liberty::readLibrary(kit, {name}).cell(name);
  ASSERT_TRUE(cell.ff.has_value());
  EXPECT_EQ(cell.ff->clockedOn, "CLK");
  EXPECT_EQ(cell.ff->clear, "!RESET_B");
  EXPECT_TRUE(cell.pin("CLK").clock);
  EXPECT_FALSE(cell.pin("D").clock);

  for (const char* pin : {"D", "SCD", "SCE"})
    for (const char* type : {"setup_rising", "hold_rising"}) {
      const liberty::TimingArc& arc = cell.arc(pin, "CLK", type);
      ASSERT_TRUE(arc.riseConstraint && arc.fallConstraint) << pin << " " << type;
      EXPECT_GE(arc.riseConstraint->index1.size(), 2u);
      EXPECT_GE(arc.riseConstraint->index2.size(), 2u);
    }
  for (const char* type : {"recovery_rising", "removal_rising"}) {
    const liberty::TimingArc& arc = cell.arc("RESET_B", "CLK", type);
    EXPECT_TRUE(arc.riseConstraint.has_value()) << type;
    EXPECT_FALSE(arc.fallConstraint.has_value()) << type;
  }
  const liberty::TimingArc& clockPulse = cell.arc("CLK", "CLK", "min_pulse_width");
  EXPECT_TRUE(clockPulse.risePulse && clockPulse.fallPulse);
  const liberty::TimingArc& resetPulse = cell.arc("RESET_B", "RESET_B", "min_pulse_width");
  EXPECT_FALSE(resetPulse.risePulse.has_value());
  EXPECT_TRUE(resetPulse.fallPulse.has_value());

  const liberty::TimingArc& clocked = cell.arc("Q", "CLK");
  EXPECT_EQ(clocked.timingType, "rising_edge");
  EXPECT_TRUE(clocked.cellRise && clocked.cellFall);
  const liberty::TimingArc& cleared = cell.arc("Q", "RESET_B");
  EXPECT_EQ(cleared.timingType, "clear");
  EXPECT_EQ(cleared.timingSense, "positive_unate");
  EXPECT_FALSE(cleared.cellRise.has_value());
  EXPECT_TRUE(cleared.cellFall.has_value());
  std::cout << "  " << cell.arcs.size() << " timing groups\n";
}

TEST(LibertySequentialCase, CommittedFileMatchesWriter) {
  const std::string written = caseLibrary();
  if (const char* rewrite = std::getenv("VORCC_REWRITE_CASES"); rewrite && std::string(rewrite) == "1") {
    std::cout << "rewriting " << caseFile << "\n";
    std::ofstream(caseFile) << written;
  }
  std::cout << "comparing " << caseFile << " with what the writer gives today\n";
  const std::string committed = liberty::readText(caseFile);
  EXPECT_EQ(committed.substr(0, committed.find('\n')), written.substr(0, written.find('\n')));
  EXPECT_TRUE(committed == written) << caseFile << " differs from the writer's output; if the change is meant, "
                                    << "run this test with VORCC_REWRITE_CASES=1 and commit the file";
  EXPECT_NO_THROW(liberty::readLibraryText(committed, caseFile.string()));
}
