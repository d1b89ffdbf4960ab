// Liberty function parser and timing arc tests
#include <gtest/gtest.h>

#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/cell.h"
#include "characterise/characterise.h"
#include "characterise/function.h"
#include "common/error.h"

using vorcc::Error;
using namespace vorcc::characterise;

namespace {

// Build input vector 'code', the first variable as the top bit
std::map<std::string, bool> row(const std::vector<std::string>& variables, unsigned code) {
  std::map<std::string, bool> inputs;
  for (size_t i = 0; i < variables.size(); ++i) inputs[variables[i]] = (code >> (variables.size() - 1 - i)) & 1u;
  return inputs;
}

// Spell a truth table in 0s and 1s, row 0 first
std::string truthTable(const Function& function, const std::vector<std::string>& variables) {
  std::string bits;
  for (unsigned code = 0; code < (1u << variables.size()); ++code)
    bits += function.evaluate(row(variables, code)) ? '1' : '0';
  return bits;
}

struct Case {
  std::string text;
  std::vector<std::string> variables;
  std::string table;
};

void expectTables(const std::vector<Case>& cases) {
  for (const auto& item : cases) {
    try {
      Function function(item.text);
      std::string table = truthTable(function, item.variables);
      std::cout << "  \"" << item.text << "\" gives " << table << "\n";
      EXPECT_EQ(table, item.table) << item.text;
    } catch (const std::exception& error) {
      ADD_FAILURE() << item.text << ": " << error.what();
    }
  }
}

const Arc& arcOf(const std::vector<Arc>& arcs, const std::string& pin) {
  for (const auto& arc : arcs)
    if (arc.pin == pin) return arc;
  throw Error("no arc from " + pin);
}

const Arc& arcOf(const std::vector<Arc>& arcs, const std::string& pin, const std::string& output, Sense sense) {
  for (const auto& arc : arcs)
    if (arc.pin == pin && arc.output == output && arc.sense == sense) return arc;
  throw Error("no arc from " + pin + " to " + output + " " + senseName(sense));
}

std::set<std::string> whens(const Arc& arc) {
  std::set<std::string> out;
  for (const auto& state : arc.states) out.insert(whenString(state));
  return out;
}

CellSpec spec(const std::string& name, const std::vector<std::string>& inputs, const std::string& output,
              const std::string& function) {
  CellSpec cell;
  cell.name = name;
  cell.inputs = inputs;
  cell.outputs.push_back({output, Function(function), std::nullopt});
  return cell;
}

}

TEST(FunctionTest, OperatorsGiveTheirTruthTables) {
  std::cout << "function: each Liberty operator against its truth table\n";
  const std::vector<std::string> ab = {"A", "B"};
  expectTables({{"!A", {"A"}, "10"},
                {"A'", {"A"}, "10"},
                {"!!A", {"A"}, "01"},
                {"A&B", ab, "0001"},
                {"A*B", ab, "0001"},
                {"A B", ab, "0001"},
                {" A  &  B ", ab, "0001"},
                {"(A)(B)", ab, "0001"},
                {"A|B", ab, "0111"},
                {"A+B", ab, "0111"},
                {"A^B", ab, "0110"},
                {"!A&B", ab, "0100"},
                {"A'B", ab, "0100"},
                {"A B'", ab, "0010"},
                {"!(A&B)", ab, "1110"},
                {"(A B)'", ab, "1110"},
                {"0", {"A"}, "00"},
                {"1", {"A"}, "11"},
                {"A|1", {"A"}, "11"},
                {"A&0", {"A"}, "00"},
                {"A^1", {"A"}, "10"}});
}

TEST(FunctionTest, PrecedenceAndGrouping) {
  std::cout << "function: AND before OR, parentheses first\n";
  const std::vector<std::string> abc = {"A", "B", "C"};
  expectTables({{"A|B&C", abc, "00011111"},
                {"A&B|C", abc, "01010111"},
                {"(A|B)&C", abc, "00010101"},
                {"A(B+C)", abc, "00000111"},
                {"A+B C", abc, "00011111"},
                {"A^B^C", abc, "01101001"},
                {"A|B^C", abc, "01101111"},
                {"!(A|B)|C", abc, "11010101"}});
}

// The Liberty reference manual (function attribute) applies inversion first,
// then XOR, then AND, then OR, as OpenSTA's expression grammar does
TEST(FunctionTest, XorBindsTighterThanAnd) {
  std::cout << "function: XOR before AND\n";
  const std::vector<std::string> abc = {"A", "B", "C"};
  expectTables({{"A&B^C", abc, "00000110"}, {"A^B&C", abc, "00010100"}, {"A^B C", abc, "00010100"}});
}

TEST(FunctionTest, GarbledTextThrows) {
  std::cout << "function: garbled expressions\n";
  for (const std::string text : {"A &", "(A", "A | | B", "", "1A", " ", "A)", "()", "!", "A^", "A & & B", "A+*B", "A#B",
                                 "(A|B", "A B |", "'A", "A||B"}) {
    std::string message;
    try {
      Function function(text);
      message = "ACCEPTED";
      ADD_FAILURE() << "\"" << text << "\" parsed";
    } catch (const Error& error) {
      message = error.what();
    }
    std::cout << "  \"" << text << "\": " << message << "\n";
  }
}

TEST(FunctionTest, A221oiFunction) {
  std::cout << "function: a221oi_1 over all 32 input vectors\n";
  Function function("!((A1&A2) | (B1&B2) | C1)");
  const std::vector<std::string> pins = {"A1", "A2", "B1", "B2", "C1"};
  EXPECT_EQ(function.variables(), std::set<std::string>(pins.begin(), pins.end()));
  for (unsigned code = 0; code < 32; ++code) {
    auto inputs = row(pins, code);
    bool expected = !((inputs["A1"] && inputs["A2"]) || (inputs["B1"] && inputs["B2"]) || inputs["C1"]);
    EXPECT_EQ(function.evaluate(inputs), expected) << whenString(inputs);
  }
}

TEST(FunctionTest, EvaluateNeedsEveryInput) {
  std::cout << "function: an input vector without every variable\n";
  Function function("!((A1&A2) | (B1&B2) | C1)");
  EXPECT_THROW(function.evaluate({{"A1", false}, {"A2", true}, {"B1", true}, {"B2", false}}), Error);

  // A1 and A2 decide the output alone here, yet B1, B2 and C1 are still missing
  EXPECT_THROW(function.evaluate({{"A1", true}, {"A2", true}}), Error);
  EXPECT_THROW(Function("A|B").evaluate({{"A", true}}), Error);
  EXPECT_THROW(Function("A&B").evaluate({{"A", false}}), Error);
}

TEST(FunctionTest, A221oiArcs) {
  std::cout << "arcs: a221oi_1 has five negative unate arcs\n";
  CellSpec cell = spec("sky130_fd_sc_hd__a221oi_1", {"A1", "A2", "B1", "B2", "C1"}, "Y", "!((A1&A2) | (B1&B2) | C1)");
  auto arcs = findArcs(cell);
  ASSERT_EQ(arcs.size(), 5u);
  const std::map<std::string, size_t> sideStates = {{"A1", 3}, {"A2", 3}, {"B1", 3}, {"B2", 3}, {"C1", 9}};
  for (size_t index = 0; index < arcs.size(); ++index) {
    const Arc& arc = arcs[index];
    std::cout << "  " << arc.pin << " to " << arc.output << ": " << senseName(arc.sense) << ", " << arc.states.size()
              << " side states\n";
    EXPECT_EQ(arc.pin, cell.inputs[index]);
    EXPECT_EQ(arc.output, "Y");
    EXPECT_EQ(arc.sense, Sense::negative) << arc.pin;
    EXPECT_EQ(arc.states.size(), sideStates.at(arc.pin)) << arc.pin;
    ASSERT_EQ(arc.cases.size(), 2 * arc.states.size()) << arc.pin;

    // Check each state sensitises the pin once
    std::set<std::string> seen;
    for (const auto& state : arc.states) {
      EXPECT_EQ(state.size(), 4u);
      EXPECT_EQ(state.count(arc.pin), 0u);
      auto low = state, high = state;
      low[arc.pin] = false;
      high[arc.pin] = true;
      EXPECT_NE(cell.outputs[0].function.evaluate(low), cell.outputs[0].function.evaluate(high)) << whenString(state);
      EXPECT_TRUE(seen.insert(whenString(state)).second) << whenString(state);
    }
    for (const auto& arcCase : arc.cases) EXPECT_NE(arcCase.inputRising, arcCase.outputRising) << arc.pin;
  }

  // Check C1's states leave both AND pairs false
  std::set<std::string> c1;
  for (const auto& state : arcOf(arcs, "C1").states) c1.insert(whenString(state));
  EXPECT_EQ(c1.count("!A1&!A2&!B1&!B2"), 1u);
  EXPECT_EQ(c1.count("A1&!A2&B1&!B2"), 1u);
  EXPECT_EQ(c1.count("A1&A2&!B1&!B2"), 0u);
  std::set<std::string> a1;
  for (const auto& state : arcOf(arcs, "A1").states) a1.insert(whenString(state));
  EXPECT_EQ(a1, (std::set<std::string>{"A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"}));
}

TEST(FunctionTest, Mux2SelectIsTwoSenses) {
  std::cout << "arcs: mux2 data pins positive, select one positive and one negative arc\n";
  CellSpec cell = spec("mux2", {"A0", "A1", "S"}, "X", "(A0&!S) | (A1&S)");
  auto arcs = findArcs(cell);
  ASSERT_EQ(arcs.size(), 4u);
  for (const auto& arc : arcs)
    std::cout << "  " << arc.pin << ": " << senseName(arc.sense) << ", " << arc.states.size() << " side states\n";
  EXPECT_EQ(arcOf(arcs, "A0", "X", Sense::positive).states.size(), 2u);
  EXPECT_EQ(arcOf(arcs, "A1", "X", Sense::positive).states.size(), 2u);
  EXPECT_THROW(arcOf(arcs, "A0", "X", Sense::negative), Error);

  // S rising raises X when A1 is high and lowers it when A0 is high
  const Arc& rising = arcOf(arcs, "S", "X", Sense::positive);
  const Arc& falling = arcOf(arcs, "S", "X", Sense::negative);
  EXPECT_EQ(whens(rising), (std::set<std::string>{"!A0&A1"}));
  EXPECT_EQ(whens(falling), (std::set<std::string>{"A0&!A1"}));
  for (const Arc* arc : {&rising, &falling})
    for (const auto& arcCase : arc->cases) {
      EXPECT_EQ(arcCase.outputRising == arcCase.inputRising, arc->sense == Sense::positive);
      EXPECT_EQ(arcCase.state, 0u);
    }
}

TEST(FunctionTest, FullAdderSumIsTwoSensesPerInput) {
  std::cout << "arcs: fa_2 SUM two senses per input, COUT positive only\n";
  CellSpec cell = spec("fa", {"A", "B", "CIN"}, "SUM", "A^B^CIN");
  cell.outputs.insert(cell.outputs.begin(), {"COUT", Function("(A&B) | (A&CIN) | (B&CIN)"), std::nullopt});
  auto arcs = findArcs(cell);
  ASSERT_EQ(arcs.size(), 9u);
  EXPECT_EQ(whens(arcOf(arcs, "A", "SUM", Sense::positive)), (std::set<std::string>{"!B&!CIN", "B&CIN"}));
  EXPECT_EQ(whens(arcOf(arcs, "A", "SUM", Sense::negative)), (std::set<std::string>{"!B&CIN", "B&!CIN"}));
  EXPECT_EQ(whens(arcOf(arcs, "CIN", "SUM", Sense::negative)), (std::set<std::string>{"!A&B", "A&!B"}));
  EXPECT_EQ(whens(arcOf(arcs, "B", "COUT", Sense::positive)), (std::set<std::string>{"!A&CIN", "A&!CIN"}));
  EXPECT_THROW(arcOf(arcs, "B", "COUT", Sense::negative), Error);

  // Each case's state is the one whose levels it carries
  for (const auto& arc : arcs)
    for (const auto& arcCase : arc.cases) EXPECT_EQ(arc.states.at(arcCase.state), arcCase.side) << arc.pin;
}

TEST(FunctionTest, SenseFromEitherOrder) {
  std::cout << "arcs: sense of buffers, inverters, XOR and unused pins\n";
  EXPECT_EQ(findArcs(spec("buf", {"A"}, "X", "A")).at(0).sense, Sense::positive);
  EXPECT_EQ(findArcs(spec("inv", {"A"}, "Y", "!A")).at(0).sense, Sense::negative);
  auto xorArcs = findArcs(spec("xor", {"A", "B"}, "X", "A^B"));
  ASSERT_EQ(xorArcs.size(), 4u);
  for (const auto& pin : {"A", "B"}) {
    EXPECT_EQ(arcOf(xorArcs, pin, "X", Sense::positive).states.size(), 1u);
    EXPECT_EQ(arcOf(xorArcs, pin, "X", Sense::negative).states.size(), 1u);
  }
  auto xnorArcs = findArcs(spec("xnor", {"B", "A"}, "Y", "!(A^B)"));
  ASSERT_EQ(xnorArcs.size(), 4u);
  EXPECT_EQ(whens(arcOf(xnorArcs, "B", "Y", Sense::positive)), (std::set<std::string>{"A"}));
  EXPECT_EQ(whens(arcOf(xnorArcs, "B", "Y", Sense::negative)), (std::set<std::string>{"!A"}));

  // Drop a pin that never changes the output, and say which
  std::vector<std::string> unswitched;
  auto unused = findArcs(spec("unused", {"A", "B"}, "X", "A"), &unswitched);
  ASSERT_EQ(unused.size(), 1u);
  EXPECT_EQ(unused[0].pin, "A");
  EXPECT_EQ(unused[0].states.size(), 2u);
  EXPECT_EQ(unswitched, (std::vector<std::string>{"B to X"}));
  unswitched.clear();
  EXPECT_TRUE(findArcs(spec("tie", {"A"}, "X", "1"), &unswitched).empty());
  EXPECT_EQ(unswitched, (std::vector<std::string>{"A to X"}));
  EXPECT_EQ(whenString({{"B", false}, {"A", true}}), "A&!B");
}
