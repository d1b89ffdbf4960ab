// SPEF reader tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <toml++/toml.hpp>
#include <vector>

#include "common/error.h"
#include "liberty/parser.h"
#include "liberty/reader.h"
#include "parasitics/spef.h"
#include "test_support.h"

using vorcc::Error;
namespace fs = std::filesystem;
namespace liberty = vorcc::liberty;
namespace parasitics = vorcc::parasitics;

using vorcc::testing::lineOf;

namespace {

const fs::path source = VORCC_SOURCE_DIR;
const fs::path stageCases = source / "tests/cases/stage";
const std::string caseName = "spef_case.spef";

// One net from u1:X through n1:1 to u2:A
const std::string smallText =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"spef_case\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n"
    "*C_UNIT 1 PF\n"
    "*R_UNIT 1 OHM\n"
    "\n"
    "*D_NET n1 0.003\n"
    "*CONN\n"
    "*I u1:X O *D sky130_fd_sc_hd__clkbuf_8\n"
    "*I u2:A I *D sky130_fd_sc_hd__a221oi_1\n"
    "*CAP\n"
    "1 u1:X 0.001\n"
    "2 n1:1 0.0015\n"
    "3 u2:A 0.0005\n"
    "*RES\n"
    "1 u1:X n1:1 10\n"
    "2 n1:1 u2:A 20\n"
    "*END\n";

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

std::vector<parasitics::Network> readCase(const std::string& text) { return parasitics::readSpefText(text, caseName); }

// Expect a read error at the line, naming the problem
void expectRejectedAt(const std::string& text, int line, const std::string& problem) {
  try {
    readCase(text);
    ADD_FAILURE() << "no error; expected one at line " << line << " about '" << problem << "'";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  rejected: " << message << "\n";
    EXPECT_EQ(message.rfind(caseName + ":" + std::to_string(line) + ": ", 0), 0u)
        << "expected line " << line << ": " << message;
    EXPECT_NE(message.find(problem), std::string::npos) << "expected '" << problem << "' in: " << message;
  }
}

void expectRejected(const std::string& text, const std::string& anchor, const std::string& problem) {
  expectRejectedAt(text, lineOf(text, anchor), problem);
}

// Read a text that must pass, giving its one net
parasitics::Network readOne(const std::string& text) {
  std::vector<parasitics::Network> nets;
  try {
    nets = readCase(text);
  } catch (const Error& error) {
    ADD_FAILURE() << "rejected: " << error.what();
    return {};
  }
  EXPECT_EQ(nets.size(), 1u);
  return nets.empty() ? parasitics::Network{} : nets[0];
}

size_t nodeIndex(const parasitics::Network& net, const std::string& name) {
  auto found = std::find(net.nodes.begin(), net.nodes.end(), name);
  if (found == net.nodes.end()) throw Error("net " + net.name + " has no node " + name);
  return static_cast<size_t>(found - net.nodes.begin());
}

const parasitics::NetPin& pinNamed(const parasitics::Network& net, const std::string& name) {
  for (const auto& pin : net.pins)
    if (pin.name == name) return pin;
  throw Error("net " + net.name + " has no pin " + name);
}

double capacitanceAt(const parasitics::Network& net, const std::string& node) {
  size_t index = nodeIndex(net, node);
  double sum = 0;
  for (const auto& capacitor : net.capacitors)
    if (capacitor.node == index) sum += capacitor.farads;
  return sum;
}

double totalCapacitance(const parasitics::Network& net) {
  double sum = 0;
  for (const auto& capacitor : net.capacitors) sum += capacitor.farads;
  return sum;
}

double resistanceBetween(const parasitics::Network& net, const std::string& a, const std::string& b) {
  size_t first = nodeIndex(net, a), second = nodeIndex(net, b);
  for (const auto& resistor : net.resistors)
    if ((resistor.a == first && resistor.b == second) || (resistor.a == second && resistor.b == first))
      return resistor.ohms;
  throw Error("no resistor between " + a + " and " + b);
}

std::string readFile(const fs::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw Error(file.string() + ": cannot open");
  return std::string(std::istreambuf_iterator<char>(stream), {});
}

void expectClose(double got, double want) { EXPECT_NEAR(got, want, std::abs(want) * 1e-12) << "want " << want; }

}  // namespace

TEST(Spef, ReadsSmallNet) {
  std::cout << "reading one net of two pins and three capacitors\n";
  const parasitics::Network net = readOne(smallText);
  EXPECT_EQ(net.name, "n1");
  expectClose(net.totalCapacitance, 3e-15);
  EXPECT_EQ(net.couplingCapacitance, 0);
  EXPECT_EQ(net.nodes, (std::vector<std::string>{"u1:X", "u2:A", "n1:1"}));

  ASSERT_EQ(net.pins.size(), 2u);
  const parasitics::NetPin& driver = net.pins[net.driver];
  EXPECT_EQ(driver.name, "u1:X");
  EXPECT_FALSE(driver.port);
  EXPECT_EQ(driver.direction, parasitics::PinDirection::output);
  EXPECT_EQ(driver.cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(net.nodes[driver.node], "u1:X");
  const parasitics::NetPin& receiver = pinNamed(net, "u2:A");
  EXPECT_EQ(receiver.direction, parasitics::PinDirection::input);
  EXPECT_EQ(receiver.cell, "sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(net.nodes[receiver.node], "u2:A");

  ASSERT_EQ(net.resistors.size(), 2u);
  EXPECT_EQ(resistanceBetween(net, "u1:X", "n1:1"), 10);
  EXPECT_EQ(resistanceBetween(net, "n1:1", "u2:A"), 20);
  ASSERT_EQ(net.capacitors.size(), 3u);
  expectClose(capacitanceAt(net, "u1:X"), 1e-15);
  expectClose(capacitanceAt(net, "n1:1"), 1.5e-15);
  expectClose(capacitanceAt(net, "u2:A"), 0.5e-15);
}

TEST(Spef, ScalesUnits) {
  std::cout << "the small net in KOHM, FF and PS against a hand calculation\n";
  std::string text = replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT 2 KOHM");
  text = replaceOnce(text, "*C_UNIT 1 PF", "*C_UNIT 10 FF");
  text = replaceOnce(text, "*T_UNIT 1 NS", "*T_UNIT 1 PS");
  parasitics::Network net = readOne(text);
  expectClose(resistanceBetween(net, "u1:X", "n1:1"), 10 * 2e3);
  expectClose(resistanceBetween(net, "n1:1", "u2:A"), 20 * 2e3);
  expectClose(capacitanceAt(net, "n1:1"), 0.0015 * 10e-15);
  expectClose(net.totalCapacitance, 0.003 * 10e-15);

  std::cout << "  1 FF, 1 KOHM and 1 NS\n";
  text = replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM");
  text = replaceOnce(text, "*C_UNIT 1 PF", "*C_UNIT 1 FF");
  net = readOne(text);
  expectClose(resistanceBetween(net, "n1:1", "u2:A"), 20e3);
  expectClose(capacitanceAt(net, "u1:X"), 1e-18);

  std::cout << "  unit words in lower case\n";
  net = readOne(replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT 1 kohm"));
  expectClose(resistanceBetween(net, "u1:X", "n1:1"), 10e3);
}

TEST(Spef, RejectsMissingOrGarbledUnits) {
  std::cout << "a net read before each unit is given\n";
  expectRejected(replaceOnce(smallText, "*T_UNIT 1 NS\n", ""), "*D_NET", "*T_UNIT");
  expectRejected(replaceOnce(smallText, "*C_UNIT 1 PF\n", ""), "*D_NET", "*C_UNIT");
  expectRejected(replaceOnce(smallText, "*R_UNIT 1 OHM\n", ""), "*D_NET", "*R_UNIT");

  std::cout << "garbled units\n";
  expectRejected(replaceOnce(smallText, "*T_UNIT 1 NS", "*T_UNIT 1 MS"), "*T_UNIT", "unit 'MS'");
  expectRejected(replaceOnce(smallText, "*T_UNIT 1 NS", "*T_UNIT 1 NS NS"), "*T_UNIT", "a number and a unit");
  expectRejected(replaceOnce(smallText, "*C_UNIT 1 PF", "*C_UNIT x PF"), "*C_UNIT", "not a number");
  expectRejected(replaceOnce(smallText, "*C_UNIT 1 PF", "*C_UNIT 1 OHM"), "*C_UNIT", "unit 'OHM'");
  expectRejected(replaceOnce(smallText, "*C_UNIT 1 PF", "*C_UNIT 0 PF"), "*C_UNIT", "not positive");
  expectRejected(replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT 1"), "*R_UNIT", "a number and a unit");
  expectRejected(replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT -1 OHM"), "*R_UNIT", "not positive");
  expectRejected(replaceOnce(smallText, "*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "*R_UNIT", "unit 'MOHM'");
  std::string twice = replaceOnce(smallText, "*R_UNIT 1 OHM\n", "*R_UNIT 1 OHM\n*R_UNIT 1 KOHM\n");
  expectRejected(twice, "*R_UNIT 1 KOHM", "second *R_UNIT");

  std::cout << "  the smallest positive unit passes\n";
  readOne(replaceOnce(smallText, "*C_UNIT 1 PF", "*C_UNIT 1e-300 PF"));
}

TEST(Spef, RejectsNodesOffTheNet) {
  std::cout << "nodes that are neither a pin of the net nor net:suffix\n";
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n2:1 0.0015"), "2 n2:1", "node n2:1 is not on net n1");
  expectRejected(replaceOnce(smallText, "2 n1:1 u2:A 20", "2 n1:1 u3:A 20"), "2 n1:1 u3:A", "node u3:A is not on");
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1 0.0015"), "2 n1 0", "node n1 is not on");
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1: 0.0015"), "2 n1: 0", "node n1: is not on");
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n10:1 0.0015"), "2 n10:1", "node n10:1 is not on");
  expectRejected(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n2:1 u3:A 0.0001"), "4 n2:1",
                 "node n2:1 is not on net n1, nor is u3:A");
}

TEST(Spef, ResistorValueLimits) {
  std::cout << "a resistor of a tiny positive value passes\n";
  const parasitics::Network net = readOne(replaceOnce(smallText, "2 n1:1 u2:A 20", "2 n1:1 u2:A 1e-9"));
  EXPECT_EQ(resistanceBetween(net, "n1:1", "u2:A"), 1e-9);

  std::cout << "zero and negative resistors fail\n";
  for (const char* value : {"0", "0.0", "-1e-9", "-20"})
    expectRejected(replaceOnce(smallText, "2 n1:1 u2:A 20", std::string("2 n1:1 u2:A ") + value), "2 n1:1 u2:A",
                   "not positive");

  std::cout << "a resistor with both ends on one node fails\n";
  expectRejected(replaceOnce(smallText, "*END", "3 n1:1 n1:1 5\n*END"), "3 n1:1 n1:1", "both ends on node n1:1");
}

TEST(Spef, CapacitorValueLimits) {
  std::cout << "a capacitor of zero passes, one just below it fails\n";
  parasitics::Network net = readOne(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1 0"));
  EXPECT_EQ(capacitanceAt(net, "n1:1"), 0);
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1 -1e-12"), "2 n1:1", "negative value -1e-12");
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1 -0.0015"), "2 n1:1", "negative");

  std::cout << "the same for a coupling capacitor\n";
  net = readOne(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:1 n2:1 0"));
  EXPECT_EQ(net.couplingCapacitance, 0);
  expectRejected(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:1 n2:1 -1e-12"), "4 n1:1",
                 "negative");

  std::cout << "a capacitor line of the wrong length fails\n";
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1"), "2 n1:1", "capacitor must be");
  expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1 u2:A n2:1 0.0015"), "2 n1:1", "capacitor must be");
}

TEST(Spef, PicksTheDriver) {
  std::cout << "a net with no driver\n";
  std::string text = replaceOnce(smallText, "*I u1:X O", "*I u1:X I");
  expectRejected(text, "*D_NET", "net n1 has no driver");
  std::cout << "  an output port is a load, not a driver\n";
  expectRejected(replaceOnce(text, "*CONN\n", "*CONN\n*P n1 O\n"), "*D_NET", "no driver");

  std::cout << "a net with two drivers\n";
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2:A O"), "*I u2:A", "two drivers, u1:X and u2:A");
  expectRejected(replaceOnce(smallText, "*CONN\n", "*CONN\n*P n1 I\n"), "*I u1:X", "two drivers, n1 and u1:X");

  std::cout << "an input port drives\n";
  std::string withPort = replaceOnce(text, "*CONN\n", "*CONN\n*P n1 I\n");
  withPort = replaceOnce(withPort, "*END", "3 n1 u1:X 1\n*END");
  parasitics::Network net = readOne(withPort);
  EXPECT_EQ(net.pins[net.driver].name, "n1");
  EXPECT_TRUE(net.pins[net.driver].port);

  std::cout << "a bidirectional pin drives only when nothing else does\n";
  net = readOne(replaceOnce(smallText, "*I u1:X O", "*I u1:X B"));
  EXPECT_EQ(net.pins[net.driver].name, "u1:X");
  EXPECT_EQ(net.pins[net.driver].direction, parasitics::PinDirection::bidirectional);
  std::string first = replaceOnce(smallText, "*I u2:A I", "*I u2:A B");
  net = readOne(first);
  EXPECT_EQ(net.pins[net.driver].name, "u1:X");
  std::string second = replaceOnce(replaceOnce(smallText, "*I u1:X O", "*I u1:X B"), "*I u2:A I", "*I u2:A O");
  net = readOne(second);
  EXPECT_EQ(net.pins[net.driver].name, "u2:A");
  std::string both = replaceOnce(replaceOnce(smallText, "*I u1:X O", "*I u1:X B"), "*I u2:A I", "*I u2:A B");
  expectRejected(both, "*I u2:A", "two drivers, u1:X and u2:A");

  std::cout << "malformed pins\n";
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2:A X"), "*I u2:A", "direction 'X'");
  expectRejected(replaceOnce(smallText, "*I u2:A I *D sky130_fd_sc_hd__a221oi_1", "*I u2:A"), "*I u2:A",
                 "needs a name and a direction");
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2A I"), "*I u2A", "instance pin u2A has no ':'");
  expectRejected(replaceOnce(smallText, "*CAP\n", "*I u2:A I\n*CAP\n"), "*I u2:A I\n*CAP", "pin u2:A is given twice");
  expectRejected(replaceOnce(smallText, "*D sky130_fd_sc_hd__a221oi_1", "*D"), "*I u2:A", "*D needs 1 value");
}

TEST(Spef, RejectsNumbersThatDoNotParse) {
  for (const char* value : {"1.0x", "ten", "1e999", "nan", "0x10", "1,5"}) {
    std::cout << "value " << value << "\n";
    expectRejected(replaceOnce(smallText, "2 n1:1 0.0015", std::string("2 n1:1 ") + value), "2 n1:1", "not a number");
    expectRejected(replaceOnce(smallText, "2 n1:1 u2:A 20", std::string("2 n1:1 u2:A ") + value), "2 n1:1 u2:A",
                   "not a number");
  }
  expectRejected(replaceOnce(smallText, "*D_NET n1 0.003", "*D_NET n1 3pF"), "*D_NET", "not a number");
  expectRejected(replaceOnce(smallText, "*D_NET n1 0.003", "*D_NET n1 -0.003"), "*D_NET", "negative total");
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2:A I *C 1.5 y"), "*I u2:A", "*C coordinate 'y'");
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2:A I *L z"), "*I u2:A", "*L capacitance 'z'");

  std::cout << "  pin coordinates and load are read and pass\n";
  readOne(replaceOnce(smallText, "*I u2:A I", "*I u2:A I *C 1.5 -2.25 *L 0.002"));
}

TEST(Spef, RejectsUnknownKeywords) {
  std::cout << "keywords that this reader does not take\n";
  expectRejected(replaceOnce(smallText, "*END", "*INDUC\n*END"), "*INDUC", "unknown keyword *INDUC in *D_NET n1");
  expectRejected(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n*V 0.5"), "*V", "unknown keyword *V");
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*Q u2:A I"), "*Q", "unknown keyword *Q in *CONN");
  expectRejected(replaceOnce(smallText, "*I u2:A I", "*I u2:A I *S 0.1 0.2"), "*I u2:A", "unknown pin field '*S'");
  expectRejected(replaceOnce(smallText, "*D_NET", "*POWER_NETS VDD\n*D_NET"), "*POWER_NETS", "keyword *POWER_NETS");
  expectRejected(replaceOnce(smallText, "*D_NET n1 0.003", "*R_NET n1 0.003"), "*R_NET", "keyword *R_NET");
  expectRejected(replaceOnce(smallText, "*CONN\n", "*CONN extra\n"), "*CONN", "*CONN takes 0 field(s)");
  expectRejected(replaceOnce(smallText, "*CONN\n", "1 u1:X 0.001\n*CONN\n"), "1 u1:X 0.001\n*CONN",
                 "unexpected '1' before *CONN");
  expectRejected(replaceOnce(smallText, "*D_NET", "n1 O\n*D_NET"), "n1 O", "unexpected 'n1' outside any section");
}

TEST(Spef, RejectsMissingEnd) {
  std::cout << "end of file inside a net\n";
  std::string text = replaceOnce(smallText, "*END\n", "");
  expectRejectedAt(text, lineOf(text, "2 n1:1 u2:A"), "has no *END");
  std::string trailing = text + "\n// nothing more\n\n";
  expectRejectedAt(trailing, lineOf(trailing, "// nothing more") + 1, "has no *END");

  std::cout << "a second net that starts before the first one ends\n";
  std::string next = text + "*D_NET n2 0\n*CONN\n*P n2 I\n*END\n";
  expectRejected(next, "*D_NET n2", "*D_NET inside net n1, which has no *END");
}

TEST(Spef, RejectsFloatingNodes) {
  std::cout << "a receiver with no resistor\n";
  expectRejected(replaceOnce(smallText, "2 n1:1 u2:A 20\n", ""), "*I u2:A", "node u2:A of net n1 has no resistor path");

  std::cout << "a node with a capacitor only\n";
  expectRejected(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:9 0.0001"), "4 n1:9",
                 "node n1:9 of net n1");

  std::cout << "an island of two nodes joined to each other only\n";
  std::string island = replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:5 0.0001\n5 n1:6 0.0001");
  island = replaceOnce(island, "*END", "3 n1:5 n1:6 5\n*END");
  expectRejected(island, "4 n1:5", "node n1:5 of net n1 has no resistor path to its driver u1:X");

  std::cout << "  the same island joined to the net passes\n";
  readOne(replaceOnce(island, "*END", "4 n1:6 u2:A 5\n*END"));

  std::cout << "a driver pin alone with its capacitor\n";
  const parasitics::Network lone = readOne(
      "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET n1 0.5\n*CONN\n*P n1 I\n*CAP\n1 n1 0.5\n*END\n");
  EXPECT_EQ(lone.nodes, std::vector<std::string>{"n1"});
  EXPECT_TRUE(lone.resistors.empty());
  expectClose(totalCapacitance(lone), 0.5e-15);
}

TEST(Spef, ReadsMesh) {
  std::cout << "a net whose resistors form loops\n";
  std::string text = replaceOnce(smallText, "*END",
                                 "3 u1:X n1:2 15\n"
                                 "4 n1:2 n1:1 5\n"
                                 "5 n1:2 u2:A 40\n"
                                 "6 n1:2 u2:A 40\n"
                                 "*END");
  const parasitics::Network net = readOne(text);
  EXPECT_EQ(net.nodes.size(), 4u);
  ASSERT_EQ(net.resistors.size(), 6u);
  EXPECT_EQ(resistanceBetween(net, "u1:X", "n1:2"), 15);
  size_t parallel = 0;
  for (const auto& resistor : net.resistors)
    if (std::min(resistor.a, resistor.b) == std::min(nodeIndex(net, "n1:2"), nodeIndex(net, "u2:A")) &&
        std::max(resistor.a, resistor.b) == std::max(nodeIndex(net, "n1:2"), nodeIndex(net, "u2:A")))
      ++parallel;
  EXPECT_EQ(parallel, 2u);
}

TEST(Spef, GroundsCouplingCapacitors) {
  std::cout << "coupling capacitors with this net's node first and second\n";
  std::string text = replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:1 n2:3 0.002\n5 n2:7 u2:A 0.0005");
  const parasitics::Network net = readOne(text);
  ASSERT_EQ(net.capacitors.size(), 5u);
  expectClose(capacitanceAt(net, "n1:1"), 1.5e-15 + 2e-15);
  expectClose(capacitanceAt(net, "u2:A"), 0.5e-15 + 0.5e-15);
  expectClose(net.couplingCapacitance, 2.5e-15);
  EXPECT_EQ(net.nodes.size(), 3u);

  std::cout << "  a node of another net that is also an instance pin\n";
  const parasitics::Network pins = readOne(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 u7:B u1:X 1e-4"));
  expectClose(capacitanceAt(pins, "u1:X"), 1.1e-15);
  expectClose(pins.couplingCapacitance, 1e-16);

  std::cout << "a coupling capacitor between two nodes of one net fails\n";
  expectRejected(replaceOnce(smallText, "3 u2:A 0.0005", "3 u2:A 0.0005\n4 n1:1 u2:A 0.002"), "4 n1:1",
                 "joins two nodes of net n1");
}

TEST(Spef, ResolvesNameMap) {
  std::cout << "the small net written with a name map\n";
  std::string text = smallText;
  text = replaceOnce(text, "*D_NET n1", "*NAME_MAP\n*1 n1\n*2 u1\n*3 u2\n*40 sky130_fd_sc_hd__clkbuf_8\n\n*D_NET *1");
  text = replaceOnce(text, "*I u1:X O *D sky130_fd_sc_hd__clkbuf_8", "*I *2:X O *D *40");
  text = replaceOnce(text, "*I u2:A I", "*I *3:A I");
  text = replaceOnce(text, "1 u1:X 0.001\n2 n1:1", "1 *2:X 0.001\n2 *1:1");
  text = replaceOnce(text, "1 u1:X n1:1 10\n2 n1:1 u2:A", "1 *2:X *1:1 10\n2 *1:1 *3:A");
  const parasitics::Network mapped = readOne(text);
  const parasitics::Network plain = readOne(smallText);
  EXPECT_EQ(mapped.name, "n1");
  EXPECT_EQ(mapped.nodes, plain.nodes);
  EXPECT_EQ(mapped.pins[mapped.driver].cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(resistanceBetween(mapped, "n1:1", "u2:A"), 20);

  std::cout << "broken name maps\n";
  expectRejected(replaceOnce(text, "*I *3:A I", "*I *9:A I"), "*I *9:A", "name map has no *9");
  expectRejected(replaceOnce(text, "*3 u2\n", "*3 u2\n*3 u4\n"), "*3 u4", "index *3 is given twice");
  expectRejected(replaceOnce(text, "*3 u2\n", "*3\n"), "*3\n", "name map entry must be");
  expectRejected(replaceOnce(text, "*3 u2\n", "*3a u2\n"), "*3a", "index '*3a' is not a number");
}

TEST(Spef, ReadsSeveralNetsAndPicksOne) {
  std::cout << "two nets in one file\n";
  std::string text = smallText + "\n*D_NET n2 0.001\n*CONN\n*P n2 I\n*I u3:A I\n*CAP\n1 n2:1 0.001\n"
                                 "*RES\n1 n2 n2:1 4\n2 n2:1 u3:A 6\n*END\n";
  const std::vector<parasitics::Network> nets = readCase(text);
  ASSERT_EQ(nets.size(), 2u);
  const parasitics::Network& second = parasitics::findNet(nets, "n2");
  EXPECT_EQ(second.pins[second.driver].name, "n2");
  EXPECT_EQ(second.nodes.size(), 3u);
  EXPECT_EQ(parasitics::findNet(nets, "n1").nodes.size(), 3u);
  EXPECT_THROW(parasitics::findNet(nets, "n3"), Error);
  EXPECT_THROW(parasitics::findNet({nets[0], nets[0]}, "n1"), Error);

  std::cout << "one net name twice\n";
  std::string twice = smallText + smallText.substr(smallText.find("*D_NET"));
  expectRejectedAt(twice, lineOf(twice, "*END") + 1, "net n1 is given twice");

  std::cout << "a file without nets\n";
  std::string header = smallText.substr(0, smallText.find("*D_NET"));
  expectRejectedAt(header, static_cast<int>(std::count(header.begin(), header.end(), '\n')), "no *D_NET");
  expectRejectedAt("", 1, "no *D_NET");
}

TEST(Spef, SkipsComments) {
  std::cout << "line and block comments\n";
  std::string text = replaceOnce(smallText, "*CAP\n", "*CAP // capacitors\n/* a block\n   of two lines */\n");
  text = replaceOnce(text, "*DESIGN \"spef_case\"", "*DESIGN \"spef//case\"");
  const parasitics::Network net = readOne(text);
  EXPECT_EQ(net.capacitors.size(), 3u);

  std::cout << "an escaped name that holds two slashes\n";
  std::string escaped = replaceOnce(smallText, "2 n1:1 0.0015", "2 n1:1 0.0015\n4 n1:a\\/\\/b 0.0001");
  escaped = replaceOnce(escaped, "*END", "3 n1:1 n1:a\\/\\/b 2\n*END");
  const parasitics::Network slashes = readOne(escaped);
  EXPECT_EQ(slashes.nodes.back(), "n1:a\\/\\/b");

  std::cout << "unclosed comment and string\n";
  expectRejected(replaceOnce(smallText, "*CAP\n", "*CAP /* no end\n"), "*CAP /*", "comment has no closing");
  expectRejected(replaceOnce(smallText, "*DESIGN \"spef_case\"", "*DESIGN \"spef_case"), "*DESIGN", "no closing quote");
}

TEST(Spef, ReadsPortsAndDelimiter) {
  std::cout << "a *PORTS section\n";
  std::string ports = replaceOnce(smallText, "*D_NET", "*PORTS\nn1 O *C 0.5 1.5\nin2 I\n\n*D_NET");
  readOne(ports);
  expectRejected(replaceOnce(ports, "in2 I", "in2 Q"), "in2 Q", "direction 'Q'");
  expectRejected(replaceOnce(ports, "in2 I", "in2"), "in2\n", "port entry must be");

  std::cout << "a delimiter other than ':'\n";
  std::string text = replaceOnce(smallText, "*DELIMITER :", "*DELIMITER |");
  for (const std::string from : {"u1:X", "u2:A", "n1:1"}) {
    std::string to = from;
    to[2] = '|';
    for (size_t at; (at = text.find(from)) != std::string::npos;) text.replace(at, from.size(), to);
  }
  const parasitics::Network net = readOne(text);
  EXPECT_EQ(net.nodes, (std::vector<std::string>{"u1|X", "u2|A", "n1|1"}));
  expectRejected(replaceOnce(text, "2 n1|1 0.0015", "2 n1:1 0.0015"), "2 n1:1", "node n1:1 is not on");
  expectRejected(replaceOnce(smallText, "*DELIMITER :", "*DELIMITER ::"), "*DELIMITER", "not one character");
}

TEST(Spef, ReadsInternalNodeCoordinates) {
  std::cout << "*N lines of internal nodes\n";
  const parasitics::Network net = readOne(replaceOnce(smallText, "*CAP\n", "*N n1:1 *C 10.5 -3.25\n*CAP\n"));
  EXPECT_EQ(net.nodes, (std::vector<std::string>{"u1:X", "u2:A", "n1:1"}));
  expectRejected(replaceOnce(smallText, "*CAP\n", "*N n2:1 *C 10.5 -3.25\n*CAP\n"), "*N n2:1",
                 "node n2:1 is not on net n1");
  expectRejected(replaceOnce(smallText, "*CAP\n", "*N\n*CAP\n"), "*N\n", "*N names no node");
  expectRejected(replaceOnce(smallText, "*CAP\n", "*N n1:1 *C 10.5\n*CAP\n"), "*N n1:1", "*C needs 2 value(s)");
}

TEST(Spef, ReadsOpenRcxStyleFile) {
  fs::path file = stageCases / "openrcx_style.spef";
  std::cout << "reading " << file.string() << "\n";
  const std::vector<parasitics::Network> nets = parasitics::readSpef(file);
  ASSERT_EQ(nets.size(), 2u);

  const parasitics::Network& core = parasitics::findNet(nets, "core/_012_");
  EXPECT_EQ(core.pins[core.driver].name, "core/_207_:X");
  EXPECT_EQ(core.nodes.size(), 4u);
  pinNamed(core, "data\\.reg\\[3\\]$_DFF_P_:D");
  expectClose(core.totalCapacitance, 0.0031e-12);
  expectClose(core.couplingCapacitance, 0.0005e-12);
  expectClose(totalCapacitance(core), core.totalCapacitance);
  expectClose(capacitanceAt(core, "core/_012_:2"), 0.0014e-12);
  EXPECT_EQ(resistanceBetween(core, "core/_012_:2", "_310_:A1"), 8.75);

  const parasitics::Network& port = parasitics::findNet(nets, "out[3]");
  EXPECT_EQ(port.pins[port.driver].name, "_310_:Y");
  EXPECT_TRUE(pinNamed(port, "out[3]").port);
  EXPECT_EQ(port.nodes, (std::vector<std::string>{"out[3]", "_310_:Y", "out[3]:4"}));
  expectClose(totalCapacitance(port), port.totalCapacitance);
  expectClose(port.couplingCapacitance, 0.0005e-12);
}

TEST(Spef, MissingFileFails) {
  fs::path file = stageCases / "no_such_case.spef";
  std::cout << "reading " << file.string() << "\n";
  std::string message = vorcc::testing::errorOf([&] { parasitics::readSpef(file); });
  std::cout << "  " << message << "\n";
  EXPECT_NE(message.find(file.string()), std::string::npos) << message;
}

// Generated stage cases

namespace {

struct Receiver {
  std::string instance, cell, pin;
};

struct Segment {
  int sections = 0;
  double ohms = 0;
  double femtofarads = 0;
  std::optional<Receiver> receiver;
};

struct StageCase {
  std::string name, spef, net, driverPort;
  double loadFemtofarads = 0;
  std::vector<std::pair<std::string, std::string>> drivers;
  std::optional<Segment> trunk;
  std::vector<Segment> branches;

  double wireFemtofarads() const {
    double sum = loadFemtofarads + (trunk ? trunk->femtofarads : 0);
    for (const auto& branch : branches) sum += branch.femtofarads;
    return sum;
  }
};

const fs::path manifestFile = stageCases / "cases.toml";

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& what) {
  std::optional<T> value = node.value<T>();
  if (!value) throw Error(manifestFile.string() + ": " + what + " is missing or of the wrong type");
  return *value;
}

const toml::table& tableOf(const toml::node& node, const std::string& what) {
  const toml::table* table = node.as_table();
  if (!table) throw Error(manifestFile.string() + ": " + what + " is not a table");
  return *table;
}

Segment segmentOf(const toml::table& table, const std::string& where) {
  Segment segment;
  segment.sections = static_cast<int>(required<int64_t>(table["sections"], where + ".sections"));
  segment.ohms = required<double>(table["resistance_ohm"], where + ".resistance_ohm");
  segment.femtofarads = required<double>(table["capacitance_ff"], where + ".capacitance_ff");
  if (const toml::node* node = table.get("receiver")) {
    const toml::table& receiver = tableOf(*node, where + ".receiver");
    segment.receiver = Receiver{required<std::string>(receiver["instance"], where + ".receiver.instance"),
                                required<std::string>(receiver["cell"], where + ".receiver.cell"),
                                required<std::string>(receiver["pin"], where + ".receiver.pin")};
  }
  return segment;
}

std::vector<StageCase> readManifest() {
  toml::table file;
  try {
    file = toml::parse_file(manifestFile.string());
  } catch (const toml::parse_error& error) {
    throw Error(manifestFile.string() + ": " + std::string(error.description()));
  }
  const toml::array* cases = file["case"].as_array();
  if (!cases || cases->empty()) throw Error(manifestFile.string() + ": no [[case]]");
  std::vector<StageCase> result;
  for (const toml::node& node : *cases) {
    const toml::table& entry = tableOf(node, "a case");
    StageCase stage;
    stage.name = required<std::string>(entry["name"], "case name");
    stage.spef = required<std::string>(entry["spef"], stage.name + ".spef");
    stage.net = required<std::string>(entry["net"], stage.name + ".net");
    stage.driverPort = required<std::string>(entry["driver_port"], stage.name + ".driver_port");
    stage.loadFemtofarads = required<double>(entry["load_ff"], stage.name + ".load_ff");
    const toml::array* drivers = entry["drivers"].as_array();
    if (!drivers || drivers->empty()) throw Error(manifestFile.string() + ": " + stage.name + " names no driver");
    for (const toml::node& item : *drivers) {
      const toml::table& driver = tableOf(item, stage.name + " driver");
      stage.drivers.emplace_back(required<std::string>(driver["cell"], stage.name + " driver cell"),
                                 required<std::string>(driver["pin"], stage.name + " driver pin"));
    }
    if (const toml::node* trunk = entry.get("trunk"))
      stage.trunk = segmentOf(tableOf(*trunk, stage.name + ".trunk"), stage.name + ".trunk");
    if (const toml::array* branches = entry["branch"].as_array())
      for (const toml::node& branch : *branches) {
        stage.branches.push_back(segmentOf(tableOf(branch, stage.name + ".branch"), stage.name + ".branch"));
        if (!stage.branches.back().receiver)
          throw Error(manifestFile.string() + ": a branch of " + stage.name + " has no receiver");
      }
    result.push_back(stage);
  }
  return result;
}

// Resistance from the driver to every node, walking a tree
std::vector<double> resistanceFromDriver(const parasitics::Network& net) {
  std::vector<std::vector<std::pair<size_t, double>>> neighbours(net.nodes.size());
  for (const auto& resistor : net.resistors) {
    neighbours[resistor.a].push_back({resistor.b, resistor.ohms});
    neighbours[resistor.b].push_back({resistor.a, resistor.ohms});
  }
  std::vector<double> distance(net.nodes.size(), -1);
  std::vector<size_t> stack{net.pins[net.driver].node};
  distance[stack.back()] = 0;
  while (!stack.empty()) {
    size_t node = stack.back();
    stack.pop_back();
    for (const auto& [next, ohms] : neighbours[node])
      if (distance[next] < 0) {
        distance[next] = distance[node] + ohms;
        stack.push_back(next);
      }
  }
  return distance;
}

// The cell groups of every committed cell file behind one small library header
const liberty::LibraryModel& committedLibrary() {
  static const liberty::LibraryModel library = [] {
    std::string cells;
    for (const auto& entry : fs::directory_iterator(source / "lib/cells/tt"))
      if (entry.path().extension() == ".lib") {
        std::cout << "reading lib/cells/tt/" << entry.path().filename().string() << "\n";
        for (const auto& group : liberty::cellGroups(liberty::readText(entry.path()), entry.path().string()))
          cells += group;
      }
    return liberty::readLibraryText(vorcc::testing::smallLibrary("stage_cases", cells), "lib/cells/tt");
  }();
  return library;
}

double largerCapacitance(const liberty::PinModel& pin) { return std::max(pin.riseCapacitance, pin.fallCapacitance); }

// Largest receiver_capacitance2 less receiver_capacitance1 at any slew, rise or fall
double secondLessFirst(const liberty::PinModel& pin) {
  const liberty::ReceiverCapacitance& receiver = *pin.receiver;
  double largest = -1;
  const std::pair<const liberty::Table1*, const liberty::Table1*> edges[] = {{&receiver.c1Rise, &receiver.c2Rise},
                                                                            {&receiver.c1Fall, &receiver.c2Fall}};
  for (const auto& [first, second] : edges) {
    if (first->index1 != second->index1) throw Error("receiver tables of pin " + pin.name + " differ in index");
    for (size_t at = 0; at < first->values.size(); ++at)
      largest = std::max(largest, second->values[at] - first->values[at]);
  }
  return largest;
}

}  // namespace

TEST(SpefStageCases, ReadBackEqualsManifest) {
  const std::vector<StageCase> cases = readManifest();
  for (const StageCase& stage : cases) {
    std::cout << "case " << stage.name << "\n";
    const std::vector<parasitics::Network> nets = parasitics::readSpef(stageCases / stage.spef);
    ASSERT_EQ(nets.size(), 1u) << stage.name;
    const parasitics::Network& net = parasitics::findNet(nets, stage.net);

    // Check nodes and tree shape
    size_t sections = stage.trunk ? stage.trunk->sections : 0;
    for (const auto& branch : stage.branches) sections += branch.sections;
    EXPECT_EQ(net.nodes.size(), 1 + sections) << stage.name;
    EXPECT_EQ(net.resistors.size(), sections) << stage.name;
    EXPECT_EQ(net.pins[net.driver].name, stage.driverPort);
    EXPECT_TRUE(net.pins[net.driver].port);

    // Compare the wire and load capacitance
    std::cout << "  C " << totalCapacitance(net) * 1e15 << " fF, manifest " << stage.wireFemtofarads() << " fF\n";
    expectClose(totalCapacitance(net), stage.wireFemtofarads() * 1e-15);
    expectClose(net.totalCapacitance, stage.wireFemtofarads() * 1e-15);

    // The port holds the load and half of each first section
    double port = stage.loadFemtofarads;
    if (stage.trunk) port += stage.trunk->femtofarads / stage.trunk->sections / 2;
    else
      for (const auto& branch : stage.branches) port += branch.femtofarads / branch.sections / 2;
    expectClose(capacitanceAt(net, stage.driverPort), port * 1e-15);
    EXPECT_EQ(net.couplingCapacitance, 0);

    // Check receivers and their resistance from the driver
    std::vector<double> distance = resistanceFromDriver(net);
    ASSERT_EQ(net.pins.size(), 1 + stage.branches.size()) << stage.name;
    for (const auto& branch : stage.branches) {
      const Receiver& receiver = *branch.receiver;
      const parasitics::NetPin& pin = pinNamed(net, receiver.instance + ":" + receiver.pin);
      EXPECT_EQ(pin.cell, receiver.cell);
      EXPECT_EQ(pin.direction, parasitics::PinDirection::input);
      double want = branch.ohms + (stage.trunk ? stage.trunk->ohms : 0);
      std::cout << "  " << pin.name << " " << receiver.cell << ": R " << distance[pin.node] << " ohm, manifest "
                << want << " ohm\n";
      expectClose(distance[pin.node], want);
    }
  }
}

TEST(SpefStageCases, LoadsWithinDriverLimits) {
  const liberty::LibraryModel& library = committedLibrary();
  const std::vector<StageCase> cases = readManifest();
  const std::vector<std::pair<std::string, std::string>> everyDriver = {
      {"sky130_fd_sc_hd__clkbuf_8", "X"}, {"sky130_fd_sc_hd__a221oi_1", "Y"}, {"sky130_fd_sc_hd__mux2i_2", "Y"},
      {"sky130_fd_sc_hd__fa_2", "COUT"},  {"sky130_fd_sc_hd__fa_2", "SUM"},   {"sky130_fd_sc_hd__sdfrtp_1", "Q"},
      {"sky130_fd_sc_hd__ebufn_4", "Z"}};
  std::set<std::pair<std::string, std::string>> named;
  double heaviestA221oi = 0;

  for (const StageCase& stage : cases) {
    const parasitics::Network net = parasitics::findNet(parasitics::readSpef(stageCases / stage.spef), stage.net);
    double load = totalCapacitance(net) * 1e12;
    for (const auto& branch : stage.branches)
      load += largerCapacitance(library.cell(branch.receiver->cell).pin(branch.receiver->pin));

    // A three-state output's own capacitance is on its net as well
    for (const auto& [cell, pinName] : stage.drivers) {
      const liberty::PinModel& pin = library.cell(cell).pin(pinName);
      ASSERT_TRUE(pin.maxCapacitance.has_value()) << cell << " " << pinName << " has no max_capacitance";
      double total = load + largerCapacitance(pin);
      std::cout << stage.name << " on " << cell << " " << pinName << ": " << total * 1e3 << " fF, max_capacitance "
                << *pin.maxCapacitance * 1e3 << " fF\n";
      EXPECT_LE(total, *pin.maxCapacitance) << stage.name << " on " << cell << " " << pinName;
      named.insert({cell, pinName});
      if (cell == "sky130_fd_sc_hd__a221oi_1" && stage.name.rfind("ladder_", 0) == 0)
        heaviestA221oi = std::max(heaviestA221oi, total);
    }
  }

  std::cout << "a221oi_1's heaviest ladder: " << heaviestA221oi * 1e3 << " fF\n";
  EXPECT_GT(heaviestA221oi, 0);
  EXPECT_LE(heaviestA221oi, 0.045);
  for (const auto& driver : everyDriver)
    EXPECT_TRUE(named.count(driver)) << driver.first << " " << driver.second << " is named by no case";
  EXPECT_EQ(named.size(), everyDriver.size());
}

TEST(SpefStageCases, ReceiverC2PinsHaveLargestC2LessC1) {
  const liberty::LibraryModel& library = committedLibrary();
  std::vector<std::pair<double, std::string>> ranked;
  for (const auto& cell : library.cells)
    for (const auto& pin : cell.pins)
      if (pin.receiver) ranked.push_back({secondLessFirst(pin), cell.name + " " + pin.name});
  ASSERT_GE(ranked.size(), 4u);
  std::sort(ranked.rbegin(), ranked.rend());
  for (size_t at = 0; at < 4; ++at)
    std::cout << "  " << ranked[at].second << ": C2 - C1 up to " << ranked[at].first * 1e3 << " fF\n";

  const std::vector<StageCase> cases = readManifest();
  auto found = std::find_if(cases.begin(), cases.end(), [](const StageCase& stage) { return stage.name == "receiver_c2"; });
  ASSERT_NE(found, cases.end());
  std::set<std::string> receivers, largest;
  double pinLoad = 0;
  for (const auto& branch : found->branches) {
    receivers.insert(branch.receiver->cell + " " + branch.receiver->pin);
    pinLoad += largerCapacitance(library.cell(branch.receiver->cell).pin(branch.receiver->pin));
  }
  for (size_t at = 0; at < receivers.size(); ++at) largest.insert(ranked[at].second);
  EXPECT_EQ(receivers, largest);
  EXPECT_GT(ranked[receivers.size() - 1].first, ranked[receivers.size()].first) << "a tie at the last pin chosen";

  std::cout << "receiver_c2: wire " << found->wireFemtofarads() << " fF beside pins of " << pinLoad * 1e3 << " fF\n";
  EXPECT_LT(found->wireFemtofarads() * 1e-3, 0.1 * pinLoad);
}

TEST(SpefStageCases, GeneratorCheckFailsOnHandEdits) {
  fs::path folder = vorcc::testing::freshRunFolder();
  for (const auto& entry : fs::directory_iterator(stageCases))
    if (entry.path().extension() == ".spef" || entry.path().extension() == ".toml" || entry.path().extension() == ".v")
      fs::copy_file(entry.path(), folder / entry.path().filename());
  const std::string command =
      "python3 " + (stageCases / "make_cases.py").string() + " --check --output " + folder.string() + " > " +
      (folder / "check.log").string() + " 2>&1";
  auto check = [&] {
    int status = std::system(command.c_str());
    std::cout << "  check exit status " << status << "\n";
    return status;
  };

  std::cout << "an untouched copy matches\n";
  ASSERT_EQ(check(), 0) << "see " << (folder / "check.log").string();

  std::cout << "one changed value differs\n";
  fs::path ladder = folder / "ladder_100r_20f.spef";
  std::string text = readFile(ladder);
  std::ofstream(ladder, std::ios::binary) << replaceOnce(text, "1 drive drive:1 10", "1 drive drive:1 11");
  EXPECT_NE(check(), 0);
  std::ofstream(ladder, std::ios::binary) << text;
  ASSERT_EQ(check(), 0);

  std::cout << "a changed netlist differs\n";
  fs::path netlist = folder / "tree_three.v";
  std::string design = readFile(netlist);
  std::ofstream(netlist, std::ios::binary) << replaceOnce(design, ".S(drive)", ".A0(drive)");
  EXPECT_NE(check(), 0);
  std::ofstream(netlist, std::ios::binary) << design;
  ASSERT_EQ(check(), 0);

  std::cout << "a missing manifest and a stale generated file fail\n";
  fs::rename(folder / "cases.toml", folder / "cases.kept");
  EXPECT_NE(check(), 0);
  fs::rename(folder / "cases.kept", folder / "cases.toml");
  fs::copy_file(ladder, folder / "ladder_old.spef");
  EXPECT_NE(check(), 0);
}
