// Three-state arcs, float check and the written groups
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/function.h"
#include "characterise/run.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/hash.h"
#include "test_support.h"

using vorcc::Error;
using vorcc::testing::errorOf;
using namespace vorcc;
using namespace vorcc::characterise;

namespace {

constexpr double vdd = 1.8;

// ebufn: Z follows A while TE_B is low
CellSpec ebufn(const std::string& off = "TE_B") {
  CellSpec cell;
  cell.name = "ebufn";
  cell.inputs = {"A", "TE_B"};
  cell.outputs.push_back({"Z", Function("A"), Function(off)});
  return cell;
}

const Arc& arcOf(const std::vector<Arc>& arcs, const std::string& pin, TimingType type) {
  for (const auto& arc : arcs)
    if (arc.pin == pin && arc.type == type) return arc;
  throw Error("no " + std::string(timingTypeName(type)) + " arc from " + pin);
}

// The case of an arc whose side input A has the given level
const ArcCase& caseWithA(const Arc& arc, bool a) {
  for (const auto& arcCase : arc.cases)
    if (arcCase.side.at("A") == a) return arcCase;
  throw Error("no case with A at that level");
}

std::vector<std::map<std::string, bool>> allFour() {
  return {{{"A", false}, {"TE_B", false}}, {{"A", false}, {"TE_B", true}},
          {{"A", true}, {"TE_B", false}}, {{"A", true}, {"TE_B", true}}};
}

}

TEST(ThreeStateArcs, CombinationalArcOnlyWithTheDriverOn) {
  std::cout << "arcs: A to Z of ebufn takes only TE_B low\n";
  auto arcs = findArcs(ebufn());
  const Arc& arc = arcOf(arcs, "A", TimingType::combinational);
  EXPECT_EQ(arc.sense, Sense::positive);
  ASSERT_EQ(arc.states.size(), 1u);
  EXPECT_EQ(whenString(arc.states[0]), "!TE_B");
  EXPECT_EQ(arcs.size(), 3u);
}

TEST(ThreeStateArcs, EnableAndDisableEdgesAndSenses) {
  std::cout << "arcs: TE_B falling enables Z to A's level, rising releases it\n";
  auto arcs = findArcs(ebufn());
  const Arc& enable = arcOf(arcs, "TE_B", TimingType::threeStateEnable);
  const Arc& disable = arcOf(arcs, "TE_B", TimingType::threeStateDisable);
  EXPECT_EQ(enable.sense, Sense::negative);
  EXPECT_EQ(disable.sense, Sense::positive);
  ASSERT_EQ(enable.states.size(), 1u);
  ASSERT_EQ(enable.cases.size(), 2u);
  ASSERT_EQ(disable.cases.size(), 2u);

  // Enable: TE_B falls, Z goes to A
  EXPECT_FALSE(caseWithA(enable, true).inputRising);
  EXPECT_TRUE(caseWithA(enable, true).outputRising);
  EXPECT_FALSE(caseWithA(enable, false).outputRising);

  // Disable: TE_B rises; a release from low is Liberty's rise (0 to Z)
  EXPECT_TRUE(caseWithA(disable, false).inputRising);
  EXPECT_TRUE(caseWithA(disable, false).outputRising);
  EXPECT_FALSE(caseWithA(disable, true).outputRising);
  EXPECT_EQ(groupWhen(enable, statesOfWhen(enable, "")), "");
}

TEST(ThreeStateArcs, ActiveHighEnableSwapsTheSenses) {
  std::cout << "arcs: with three_state !EN, EN rising enables\n";
  CellSpec cell = ebufn("!EN");
  cell.inputs = {"A", "EN"};
  auto arcs = findArcs(cell);
  EXPECT_EQ(arcOf(arcs, "EN", TimingType::threeStateEnable).sense, Sense::positive);
  EXPECT_EQ(arcOf(arcs, "EN", TimingType::threeStateDisable).sense, Sense::negative);
  EXPECT_TRUE(arcOf(arcs, "EN", TimingType::threeStateEnable).cases[0].inputRising);
}

TEST(ThreeStateArcs, TruthTableSkipsTheOffRows) {
  std::cout << "truth table: Z is not judged where TE_B is high\n";
  CellSpec cell = ebufn();
  std::vector<std::map<std::string, double>> volts = {{{"Z", 0}}, {{"Z", 0.9}}, {{"Z", vdd}}, {{"Z", 0.9}}};
  EXPECT_NO_THROW(checkTruthTable(cell, allFour(), volts, vdd));
  volts[0]["Z"] = 0.9;
  EXPECT_NE(errorOf([&] { checkTruthTable(cell, allFour(), volts, vdd); }).find("neither level"), std::string::npos);
}

TEST(ThreeStateArcs, FloatJustInsideAndPastTenPercent) {
  std::cout << "float: Z pulled within 10% of each rail passes, just past it fails\n";
  CellSpec cell = ebufn();
  const OutputPin& z = cell.outputs[0];
  double inside = 0.1 * vdd * 0.999, past = 0.1 * vdd * 1.001;
  EXPECT_NO_THROW(checkFloating(cell, z, allFour(), {inside, 0.0}, {vdd, vdd - inside}, vdd));
  EXPECT_NE(errorOf([&] { checkFloating(cell, z, allFour(), {past, 0.0}, {vdd, vdd}, vdd); }).find("does not float"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { checkFloating(cell, z, allFour(), {0.0, 0.0}, {vdd, vdd - past}, vdd); }).find("does not float"),
            std::string::npos);
}

TEST(ThreeStateArcs, FloatWithMissingOrExtraVoltagesFails) {
  std::cout << "float: a missing, extra or garbled voltage fails\n";
  CellSpec cell = ebufn();
  const OutputPin& z = cell.outputs[0];
  EXPECT_NE(errorOf([&] { checkFloating(cell, z, allFour(), {0.0}, {vdd}, vdd); }).find("no pulled voltage"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { checkFloating(cell, z, allFour(), {0.0, 0.0, 0.0}, {vdd, vdd, vdd}, vdd); })
                .find("more pulled voltages"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { checkFloating(cell, z, allFour(), {0.0, std::nan("")}, {vdd, vdd}, vdd); })
                .find("does not float"),
            std::string::npos);
  CellSpec plain = cell;
  plain.outputs[0].threeState.reset();
  EXPECT_FALSE(errorOf([&] { checkFloating(plain, plain.outputs[0], allFour(), {}, {}, vdd); }).empty());
}

TEST(ThreeStateArcs, ThreeStateNamingNoInputFails) {
  std::cout << "cell: a three_state condition on no input fails\n";
  CellSpec cell = ebufn("OE");
  cell.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
  EXPECT_NE(errorOf([&] { checkCell(cell); }).find("three_state of Z names OE"), std::string::npos);
}

TEST(ThreeStateArcs, WriterAndReaderKeepThreeStateGroups) {
  liberty::Table2 delay = vorcc::testing::smallDelayTable();
  liberty::CcsTable vectors = vorcc::testing::vectorsOn(delay);
  liberty::ArcData combinational{"A", "positive_unate", "", "", delay, delay, delay, delay, vectors, vectors};
  liberty::ArcData enable = combinational;
  enable.relatedPin = "TE_B";
  enable.timingSense = "negative_unate";
  enable.timingType = "three_state_enable";
  liberty::ArcData disable;
  disable.relatedPin = "TE_B";
  disable.timingSense = "positive_unate";
  disable.timingType = "three_state_disable";
  disable.cellRise = disable.cellFall = delay;
  liberty::CellData cell;
  cell.name = "three_state_case";
  cell.area = 1;
  cell.leakage = {{"A&!TE_B", 1.0}};
  cell.inputs = {{"A", 0.001, 0.001, std::nullopt}, {"TE_B", 0.002, 0.002, std::nullopt}};
  cell.outputs.push_back({"Z", "A", {combinational, enable, disable}, {}, "TE_B", 0.009, 0.0088});
  liberty::HeaderInfo header;
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB", "VDD"}) header.voltageMaps.push_back({supply, 1.8});
  std::string text = liberty::writeCell(cell, header);
  std::cout << "writer: three_state, Z's capacitance and a disable group with scalar slews, read back\n";
  EXPECT_NE(text.find("three_state : \"TE_B\";"), std::string::npos);
  EXPECT_NE(text.find("rise_transition (\"scalar\")"), std::string::npos);

  std::string library = vorcc::testing::smallLibrary("three_state_case", text);
  auto model = liberty::readLibraryText(library, "three_state_case.lib").cell("three_state_case");
  ASSERT_EQ(model.arcs.size(), 3u);
  EXPECT_EQ(model.arcs[1].timingType, "three_state_enable");
  EXPECT_TRUE(model.arcs[1].currentRise.has_value());
  EXPECT_EQ(model.arcs[2].timingType, "three_state_disable");
  EXPECT_TRUE(model.arcs[2].cellRise.has_value());
  EXPECT_FALSE(model.arcs[2].riseTransition.has_value());
  EXPECT_FALSE(model.arcs[2].currentFall.has_value());
  for (const auto& pin : model.pins)
    if (pin.name == "Z") {
      EXPECT_DOUBLE_EQ(pin.riseCapacitance, 0.009);
      EXPECT_DOUBLE_EQ(pin.fallCapacitance, 0.0088);
    }

  // Refuse a scalar slew outside a disable group, since it cannot be interpolated
  std::string scalarEnable = library;
  size_t at = scalarEnable.find("timing_type : three_state_disable;");
  ASSERT_NE(at, std::string::npos);
  scalarEnable.replace(at, std::string("timing_type : three_state_disable;").size(), "timing_type : three_state_enable;");
  EXPECT_NE(errorOf([&] { liberty::readLibraryText(scalarEnable, "scalar_enable.lib"); }).find("scalar"),
            std::string::npos);

  // Refuse a three-state output without its capacitance, and an unknown timing_type
  liberty::CellData bare = cell;
  bare.outputs[0].fallCapacitance = 0;
  EXPECT_NE(errorOf([&] { liberty::writeCell(bare, header); }).find("no capacitance with its driver off"),
            std::string::npos);
  liberty::CellData unknown = cell;
  unknown.outputs[0].arcs[1].timingType = "nokit_edge";
  EXPECT_NE(errorOf([&] { liberty::writeCell(unknown, header); }).find("is not written"), std::string::npos);
}

// Each arc's tables filled with its own marker, so that the written groups
// show where each value came from
TEST(ThreeStateArcs, PowerAndReceiverTakeEachEdgeFromItsOwnArc) {
  std::cout << "liberty cell: TE_B's power and receiver tables from the enable and disable arcs\n";
  CellSpec spec = ebufn();
  CellResult result;
  result.spec = spec;
  result.leakage = {{{{"A", false}, {"TE_B", false}}, 1.0}};
  result.capacitance = {{"A", {0.002, 0.002}}, {"TE_B", {0.007, 0.007}}, {"Z", {0.009, 0.0088}}};
  liberty::Table2 table = vorcc::testing::smallDelayTable();
  liberty::CcsTable vectors = vorcc::testing::vectorsOn(table);
  auto filled = [&](double value) {
    liberty::Table2 out = table;
    for (auto& row : out.values)
      for (double& entry : row) entry = value;
    return out;
  };
  double nan = std::nan("");
  for (const Arc& arc : findArcs(spec)) {
    ArcResult arcResult;
    arcResult.arc = arc;
    double marker = arc.type == TimingType::combinational ? 1 : arc.type == TimingType::threeStateEnable ? 2 : 3;
    arcResult.all.states = statesOfWhen(arc, "");
    arcResult.all.cellRise = arcResult.all.cellFall = arcResult.all.riseTransition = arcResult.all.fallTransition =
        filled(marker);
    arcResult.risePower = filled(10 * marker + 1);
    arcResult.fallPower = filled(10 * marker + 2);
    for (size_t row = 0; row < table.index1.size(); ++row)
      for (size_t column = 0; column < table.index2.size(); ++column) {
        OutputVector vector = vectors.vectors[row * table.index2.size() + column];
        arcResult.all.riseVectors.resize(table.index1.size(), std::vector<OutputVector>(table.index2.size()));
        arcResult.all.fallVectors.resize(table.index1.size(), std::vector<OutputVector>(table.index2.size()));
        arcResult.all.riseVectors[row][column] = arcResult.all.fallVectors[row][column] = vector;
      }
    arcResult.all.outputCapacitanceRise = arcResult.all.outputCapacitanceFall = 0.01;

    // An enable makes falling TE_B edges only, a disable rising ones
    bool rises = arc.type != TimingType::threeStateEnable, falls = arc.type != TimingType::threeStateDisable;
    std::vector<double> c(table.index1.size(), 0.1 * marker);
    std::vector<double> none(table.index1.size(), nan);
    arcResult.receiver = {table.index1, rises ? c : none, rises ? c : none, falls ? c : none, falls ? c : none};
    result.arcs.push_back(arcResult);
  }
  liberty::CellData cell = libertyCell(result);

  // Internal power of TE_B: when A, the enable's rise and the disable's fall
  ASSERT_EQ(cell.outputs.size(), 1u);
  std::map<std::string, const liberty::PowerData*> byWhen;
  for (const auto& power : cell.outputs[0].power)
    if (power.relatedPin == "TE_B") byWhen[power.when] = &power;
  ASSERT_EQ(byWhen.size(), 2u);
  ASSERT_TRUE(byWhen.count("A") && byWhen.count("!A"));
  EXPECT_DOUBLE_EQ(byWhen["A"]->risePower.values[0][0], 21);
  EXPECT_DOUBLE_EQ(byWhen["A"]->fallPower.values[0][0], 32);
  EXPECT_DOUBLE_EQ(byWhen["!A"]->risePower.values[0][0], 31);
  EXPECT_DOUBLE_EQ(byWhen["!A"]->fallPower.values[0][0], 22);

  // Receiver of TE_B: rises from the disable, falls from the enable
  const liberty::InputPinData* teb = nullptr;
  for (const auto& input : cell.inputs)
    if (input.name == "TE_B") teb = &input;
  ASSERT_TRUE(teb && teb->receiver);
  EXPECT_DOUBLE_EQ(teb->receiver->c1Rise.values[0], 0.3);
  EXPECT_DOUBLE_EQ(teb->receiver->c1Fall.values[0], 0.2);

  // The disable group has delays, no vectors, and Z carries its three_state
  EXPECT_EQ(cell.outputs[0].threeState, "TE_B");
  for (const auto& arc : cell.outputs[0].arcs)
    if (arc.timingType == "three_state_disable") {
      EXPECT_DOUBLE_EQ(arc.cellRise.values[0][0], 3);
      EXPECT_TRUE(arc.currentRise.vectors.empty());
    }

  // Fail when no arc gives TE_B's rising receiver capacitance
  for (auto& arcResult : result.arcs)
    if (arcResult.arc.type == TimingType::threeStateDisable)
      arcResult.receiver.c1Rise = std::vector<double>(table.index1.size(), nan);
  EXPECT_NE(errorOf([&] { libertyCell(result); }).find("both input edges"), std::string::npos);
}

TEST(ThreeStateArcs, ReleaseWindowHoldsThePullSettlingWithinTheDoublings) {
  CellSpec cell = ebufn();
  cell.windowKohm = 1;
  cell.outputs[0].ownRise = cell.outputs[0].ownFall = 0.009;
  const auto arcs = findArcs(cell);
  const Arc& release = arcOf(arcs, "TE_B", TimingType::threeStateDisable);
  const Arc& plain = arcOf(arcs, "A", TimingType::combinational);
  const double slew = 0.01, load = 0.2, t0 = 0.1e-9;
  const double ordinary = slew * 1e-9 / 0.6 + 0.3e-9 + 5 * 1e3 * ((load - 0.009) * 1e-12 + 5e-15);
  const double factor = 1.1 * std::log(1 / 0.005) * load * 1e-12;  // s per ohm of pull
  const std::string text =
      spice::readText(std::filesystem::path(VORCC_SOURCE_DIR) / "decks/three_state_disable.sp");

  // Window of the release for a pull resistor written into a copy of the deck
  auto windowWith = [&](double pullOhm, const Arc& arc) {
    std::filesystem::path decks = vorcc::testing::freshRunFolder() / "decks";
    std::filesystem::create_directories(decks);
    std::string deck = text;
    size_t at = deck.find(".param pull_ohm = ");
    deck.replace(at, deck.find('\n', at) - at, ".param pull_ohm = " + std::to_string(pullOhm));
    spice::writeText(decks / "three_state_disable.sp", deck);
    Settings settings;
    settings.decks = decks;
    const ArcCase& arcCase = arc.type == TimingType::threeStateDisable ? caseWithA(arc, true) : arc.cases.front();
    return arcPoint(cell, arc, arcCase, slew, load, settings).params.at("tstop") - t0;
  };

  // 10 kohm settles within the first window
  double released = slew * 1e-9 / 0.6 + 0.3e-9 + factor * 1e4;
  double pulled = windowWith(1e4, release), unpulled = windowWith(1e4, plain);
  std::cout << "release window: ordinary " << ordinary * 1e9 << " ns, with 10 kohm " << pulled * 1e9 << " ns\n";
  EXPECT_NEAR(pulled, released, 1e-15);
  EXPECT_NEAR(unpulled, ordinary, 1e-15);

  // A pull just past sixteen times the ordinary window keeps the ordinary one
  double limit = (16 * ordinary - slew * 1e-9 / 0.6 - 0.3e-9) / factor;
  double inside = windowWith(limit * 0.99, release), past = windowWith(limit * 1.01, release);
  std::cout << "release window: " << limit * 0.99 << " ohm gives " << inside * 1e9 << " ns, " << limit * 1.01
            << " ohm gives " << past * 1e9 << " ns\n";
  EXPECT_GT(inside, 15 * ordinary);
  EXPECT_NEAR(past, ordinary, 1e-15);
}
