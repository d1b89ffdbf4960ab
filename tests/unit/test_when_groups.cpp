// when groups: strings, merging, slowest state and the written groups
#include <gtest/gtest.h>

#include <boost/json.hpp>

#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/function.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "test_support.h"

using vorcc::Error;
using namespace vorcc;
using namespace vorcc::characterise;

namespace {

CellSpec a221oi() {
  CellSpec cell;
  cell.name = "a221oi";
  cell.inputs = {"A1", "A2", "B1", "B2", "C1"};
  cell.outputs.push_back({"Y", Function("!((A1&A2) | (B1&B2) | C1)"), std::nullopt});
  return cell;
}

const Arc& arcFrom(const std::vector<Arc>& arcs, const std::string& pin) {
  for (const auto& arc : arcs)
    if (arc.pin == pin) return arc;
  throw Error("no arc from " + pin);
}

// The side vectors of an arc in which a when expression holds
std::set<std::string> holdsIn(const Arc& arc, const std::string& when) {
  Function condition(when);
  std::set<std::string> out;
  std::vector<std::string> pins;
  for (const auto& [pin, level] : arc.states.at(0)) pins.push_back(pin);
  for (unsigned code = 0; code < (1u << pins.size()); ++code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < pins.size(); ++i) levels[pins[i]] = (code >> i) & 1u;
    if (condition.evaluate(levels)) out.insert(whenString(levels));
  }
  return out;
}

// One delay result of a case, as arcMeasure writes it (s, J, F)
boost::json::object result(double delay) {
  boost::json::object out;
  out["delay"] = delay;
  out["transition"] = 2 * delay;
  out["energy"] = 1e-15;
  out["reference_time"] = 1e-10;
  out["vector_time"] = boost::json::array{1e-10, 2e-10};
  out["vector_current"] = boost::json::array{0.0, 1e-4};
  out["c1"] = 1e-15;
  out["c2"] = 2e-15;
  return out;
}

// Results of every case of an arc at one point, with the given delay per state
std::vector<boost::json::object> caseResults(const Arc& arc, const std::vector<double>& stateDelays) {
  std::vector<boost::json::object> out;
  for (const auto& arcCase : arc.cases) out.push_back(result(stateDelays.at(arcCase.state)));
  return out;
}

}

TEST(WhenGroups, EachStateStringParsesBackToItsState) {
  auto arcs = findArcs(a221oi());
  const Arc& c1 = arcFrom(arcs, "C1");
  std::cout << "when: C1's nine states, each string parsed back\n";
  ASSERT_EQ(c1.states.size(), 9u);
  std::set<std::string> strings;
  for (size_t state = 0; state < c1.states.size(); ++state) {
    std::string when = groupWhen(c1, {state});
    EXPECT_EQ(holdsIn(c1, when), (std::set<std::string>{whenString(c1.states[state])})) << when;
    EXPECT_EQ(statesOfWhen(c1, when), (std::vector<size_t>{state})) << when;
    strings.insert(when);
  }
  EXPECT_EQ(strings.size(), 9u);

  // Two states one pin apart
  EXPECT_EQ(groupWhen(c1, {0}), "!A1&!A2&!B1&!B2");
  EXPECT_EQ(groupWhen(c1, {1}), "!A1&!A2&!B1&B2");
  EXPECT_NE(groupWhen(c1, {0}), groupWhen(c1, {1}));
  EXPECT_EQ(groupSdfCond(c1, {1}), "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1");
}

TEST(WhenGroups, OredGroupHoldsExactlyItsStates) {
  auto arcs = findArcs(a221oi());
  const Arc& c1 = arcFrom(arcs, "C1");
  std::vector<size_t> members = {0, 4, 7};
  std::string when = groupWhen(c1, members);
  std::cout << "when: " << when << "\n";
  std::set<std::string> expected;
  for (size_t state : members) expected.insert(whenString(c1.states[state]));
  EXPECT_EQ(holdsIn(c1, when), expected);
  EXPECT_EQ(statesOfWhen(c1, when), members);
  EXPECT_EQ(groupSdfCond(c1, {0, 1}),
            "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0) || "
            "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1)");
  EXPECT_THROW(groupWhen(c1, {}), Error);
  EXPECT_THROW(groupWhen(c1, {9}), Error);
}

TEST(WhenGroups, WhenOfNoStateOrUnknownPinFails) {
  auto arcs = findArcs(a221oi());
  const Arc& c1 = arcFrom(arcs, "C1");
  std::cout << "when: a when that holds in none of C1's states, one naming C1, a garbled one\n";
  EXPECT_EQ(statesOfWhen(c1, "").size(), 9u);
  EXPECT_THROW(statesOfWhen(c1, "A1&A2"), Error);
  EXPECT_THROW(statesOfWhen(c1, "C1&!A1"), Error);
  EXPECT_THROW(statesOfWhen(c1, "A1&&"), Error);
}

TEST(WhenGroups, MergeJustInsideAndPastHalfTheBound) {
  std::cout << "merge: 2.4% apart share a group, 2.6% apart do not, either order\n";
  std::vector<double> slow = {1.0, 0.5}, near = {1.0, 0.5 * 1.024}, far = {1.0, 0.5 * 1.026};
  EXPECT_TRUE(statesClose(slow, near, 0.025, 0.001));
  EXPECT_TRUE(statesClose(near, slow, 0.025, 0.001));
  EXPECT_FALSE(statesClose(slow, far, 0.025, 0.001));
  EXPECT_FALSE(statesClose(far, slow, 0.025, 0.001));
  EXPECT_EQ(mergeStates({slow, near}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0, 1}}));
  EXPECT_EQ(mergeStates({near, slow}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0, 1}}));
  EXPECT_EQ(mergeStates({slow, far}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0}, {1}}));
  EXPECT_EQ(mergeStates({far, slow}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0}, {1}}));
}

TEST(WhenGroups, MergeJustInsideAndPastOnePicosecond) {
  std::cout << "merge: 0.99 ps and 1.01 ps apart on 10 ps entries\n";
  std::vector<double> base = {0.010}, inside = {0.01099}, outside = {0.01101};
  EXPECT_TRUE(statesClose(base, inside, 0.025, 0.001));
  EXPECT_FALSE(statesClose(base, outside, 0.025, 0.001));
  EXPECT_FALSE(statesClose(outside, base, 0.025, 0.001));
}

TEST(WhenGroups, MergedStatesAreCloseToEveryMember) {
  std::cout << "merge: a state close to one member but not the other starts its own group\n";
  std::vector<double> a = {1.000}, b = {1.020}, c = {1.040};
  EXPECT_EQ(mergeStates({a, b, c}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0, 1}, {2}}));
  EXPECT_EQ(mergeStates({c, b, a}, 0.025, 0.001), (std::vector<std::vector<size_t>>{{0, 1}, {2}}));
}

TEST(WhenGroups, MergeRefusesGarbledEntries) {
  std::cout << "merge: entries of different length, none, or not finite\n";
  EXPECT_THROW(statesClose({1.0}, {1.0, 2.0}, 0.025, 0.001), Error);
  EXPECT_THROW(statesClose({}, {}, 0.025, 0.001), Error);
  EXPECT_THROW(mergeStates({{1.0}, {std::nan("")}}, 0.025, 0.001), Error);
}

TEST(WhenGroups, SlowestStateInBothOrders) {
  auto arcs = findArcs(a221oi());
  const Arc& a1 = arcFrom(arcs, "A1");
  ASSERT_EQ(a1.states.size(), 3u);
  std::vector<std::pair<double, double>> at = {{0.1, 0.01}};
  std::cout << "collect: the slower of two states, either order, and a group of one\n";
  for (auto delays : {std::vector<double>{1e-10, 3e-10, 2e-10}, std::vector<double>{3e-10, 1e-10, 2e-10}}) {
    auto results = caseResults(a1, delays);
    auto pair = collect(a1, results, 0, at, {0, 1}).at(at[0]);
    EXPECT_DOUBLE_EQ(pair.riseDelay, 0.3);
    EXPECT_DOUBLE_EQ(pair.fallDelay, 0.3);
    EXPECT_DOUBLE_EQ(pair.fallTransition, 0.6);
    auto every = collect(a1, results, 0, at, {0, 1, 2}).at(at[0]);
    EXPECT_DOUBLE_EQ(every.riseDelay, 0.3);
    auto alone = collect(a1, results, 0, at, {2}).at(at[0]);
    EXPECT_DOUBLE_EQ(alone.riseDelay, 0.2);
    EXPECT_EQ(a1.cases[alone.riseCase].state, 2u);
  }
}

TEST(WhenGroups, MissingStateResultFailsTheTable) {
  auto arcs = findArcs(a221oi());
  const Arc& a1 = arcFrom(arcs, "A1");
  std::vector<std::pair<double, double>> at = {{0.1, 0.01}};
  auto results = caseResults(a1, {1e-10, 3e-10, 2e-10});
  std::cout << "collect: a state without a delay, a short result list, an unknown state\n";
  results[3].erase("delay");
  EXPECT_THROW(collect(a1, results, 0, at, {0, 1, 2}), Error);
  EXPECT_NO_THROW(collect(a1, results, 0, at, {0, 2}));
  results.pop_back();
  EXPECT_THROW(collect(a1, results, 0, at, {0}), Error);
  EXPECT_THROW(collect(a1, caseResults(a1, {1e-10, 3e-10, 2e-10}), 0, at, {3}), Error);
}

TEST(WhenGroups, WriterPutsWhenAndSdfCondOnGroupsOnly) {
  liberty::Table2 delay = vorcc::testing::smallDelayTable();
  liberty::CcsTable vectors = vorcc::testing::vectorsOn(delay);
  liberty::ArcData base{"A", "negative_unate", "", "", delay, delay, delay, delay, vectors, vectors};
  liberty::ArcData conditional = base;
  conditional.when = "!B&C";
  conditional.sdfCond = "B == 1'b0 && C == 1'b1";
  conditional.cellFall.values[1][1] = 0.25;
  liberty::CellData cell;
  cell.name = "when_case";
  cell.area = 1;
  cell.leakage = {{"A", 1.0}};
  cell.inputs = {{"A", 0.001, 0.001, std::nullopt}, {"B", 0.001, 0.001, std::nullopt},
                 {"C", 0.001, 0.001, std::nullopt}};
  cell.outputs.push_back({"Y", "!(A&(B|!C))", {base, conditional}, {{"A", "", delay, delay}}, "", 0, 0});
  liberty::HeaderInfo header;
  for (const char* supply : {"VPWR", "VGND", "VPB", "VNB", "VDD"}) header.voltageMaps.push_back({supply, 1.8});
  std::string text = liberty::writeCell(cell, header);
  std::cout << "writer: a default group and one when group, read back\n";

  std::string library = vorcc::testing::smallLibrary("when_case", text);
  auto model = liberty::readLibraryText(library, "when_case.lib").cell("when_case");
  ASSERT_EQ(model.arcs.size(), 2u);
  EXPECT_EQ(model.arcs[0].when, "");
  EXPECT_EQ(model.arcs[1].when, "!B&C");
  EXPECT_DOUBLE_EQ(model.arcs[1].cellFall->values[1][1], 0.25);
  EXPECT_DOUBLE_EQ(model.arcs[0].cellFall->values[1][1], 0.3);
  EXPECT_NE(text.find("sdf_cond : \"B == 1'b0 && C == 1'b1\";"), std::string::npos);
  EXPECT_EQ(text.find("sdf_cond"), text.rfind("sdf_cond"));

  // A when group without its sdf_cond is refused
  cell.outputs[0].arcs[1].sdfCond.clear();
  EXPECT_THROW(liberty::writeCell(cell, header), Error);
}
