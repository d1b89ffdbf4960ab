// Liberty reader tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/reader.h"
#include "test_support.h"

using vorcc::Error;
namespace liberty = vorcc::liberty;

using vorcc::testing::lineOf;

namespace {

const std::string caseFolder = std::string(VORCC_SOURCE_DIR) + "/tests/cases/liberty/";

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// Replace the first occurrence of from that follows anchor
std::string replaceAfter(std::string text, const std::string& anchor, const std::string& from, const std::string& to) {
  size_t start = text.find(anchor);
  EXPECT_NE(start, std::string::npos) << anchor;
  if (start == std::string::npos) return text;
  size_t at = text.find(from, start);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// Expect a read error that names the source and the line
void expectRejectedAt(const std::string& text, int line) {
  try {
    liberty::readLibraryText(text, "reader_case.lib");
    ADD_FAILURE() << "no error; expected one at line " << line;
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
    EXPECT_NE(std::string(error.what()).find("reader_case.lib:" + std::to_string(line) + ":"), std::string::npos)
        << "expected line " << line << ": " << error.what();
  }
}

void expectRejected(const std::string& text, const std::string& anchor) { expectRejectedAt(text, lineOf(text, anchor)); }

void expectSameTable(const liberty::Table2& got, const liberty::Table2& want) {
  ASSERT_EQ(got.index1.size(), want.index1.size());
  ASSERT_EQ(got.index2.size(), want.index2.size());
  for (size_t i = 0; i < want.index1.size(); ++i) EXPECT_DOUBLE_EQ(got.index1[i], want.index1[i]);
  for (size_t j = 0; j < want.index2.size(); ++j) EXPECT_DOUBLE_EQ(got.index2[j], want.index2[j]);
  ASSERT_EQ(got.values.size(), want.values.size());
  for (size_t i = 0; i < want.values.size(); ++i) {
    ASSERT_EQ(got.values[i].size(), want.values[i].size());
    for (size_t j = 0; j < want.values[i].size(); ++j) EXPECT_DOUBLE_EQ(got.values[i][j], want.values[i][j]);
  }
}

void expectSameTable(const liberty::Table1& got, const liberty::Table1& want) {
  ASSERT_EQ(got.index1.size(), want.index1.size());
  ASSERT_EQ(got.values.size(), want.values.size());
  for (size_t i = 0; i < want.index1.size(); ++i) {
    EXPECT_DOUBLE_EQ(got.index1[i], want.index1[i]);
    EXPECT_DOUBLE_EQ(got.values[i], want.values[i]);
  }
}

void expectSameCcs(const liberty::CcsTable& got, const liberty::CcsTable& want) {
  ASSERT_EQ(got.vectors.size(), want.vectors.size());
  for (size_t k = 0; k < want.vectors.size(); ++k) {
    const liberty::CurrentVector& a = got.vectors[k];
    const liberty::CurrentVector& b = want.vectors[k];
    EXPECT_DOUBLE_EQ(a.slew, b.slew);
    EXPECT_DOUBLE_EQ(a.load, b.load);
    EXPECT_DOUBLE_EQ(a.referenceTime, b.referenceTime);
    ASSERT_EQ(a.time.size(), b.time.size());
    ASSERT_EQ(a.current.size(), b.current.size());
    for (size_t m = 0; m < b.time.size(); ++m) {
      EXPECT_DOUBLE_EQ(a.time[m], b.time[m]);
      EXPECT_DOUBLE_EQ(a.current[m], b.current[m]);
    }
  }
}

const char* writtenCell = R"(  cell ("reader_case__buf_1") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.00171;
      rise_capacitance : 0.00176;
      fall_capacitance : 0.00166;
      receiver_capacitance () {
        receiver_capacitance1_rise ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00161, 0.00172");
        }
        receiver_capacitance1_fall ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00158, 0.00166");
        }
        receiver_capacitance2_rise ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00181, 0.00193");
        }
        receiver_capacitance2_fall ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00171, 0.00179");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("vorcc_delay") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.05");
          values ( \
            "0.031, 0.241", \
            "0.148, 0.395" \
          );
        }
        output_current_rise () {
          vector ("vorcc_output_current") {
            reference_time : 0.1083;
            index_1 ("0.01");
            index_2 ("0.0005");
            index_3 ("0.1, 0.11, 0.12");
            values ("0.001, 0.35, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1084;
            index_1 ("0.01");
            index_2 ("0.05");
            index_3 ("0.1, 0.2, 0.4");
            values ("0.001, 0.33, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.345;
            index_1 ("0.5");
            index_2 ("0.0005");
            index_3 ("0.1, 0.35, 0.6");
            values ("0.0005, 0.19, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.346;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.1, 0.4, 0.9");
            values ("0.0005, 0.3, 0.004");
          }
        }
      }
    }
  }
)";

}

TEST(LibertyReader, ReadsCaseLibrary) {
  std::cout << "reading tests/cases/liberty/reader_case.lib\n";
  const liberty::LibraryModel library = liberty::readLibrary(caseFolder + "reader_case.lib");
  EXPECT_EQ(library.name, "reader_case");
  EXPECT_EQ(library.timeUnitNs, 1);
  EXPECT_EQ(library.capacitanceUnitPf, 1);
  EXPECT_EQ(library.currentUnitMa, 1);
  ASSERT_EQ(library.cells.size(), 1u);
  const liberty::CellModel& cell = library.cell("case_buf");
  EXPECT_THROW(library.cell("case_inv"), Error);

  // Pins and receiver capacitance
  ASSERT_EQ(cell.pins.size(), 2u);
  const liberty::PinModel& input = cell.pin("A");
  EXPECT_EQ(input.direction, "input");
  EXPECT_EQ(input.capacitance, 0.00171);
  EXPECT_EQ(input.riseCapacitance, 0.00176);
  EXPECT_EQ(input.fallCapacitance, 0.00166);
  ASSERT_TRUE(input.receiver.has_value());
  EXPECT_EQ(input.receiver->c1Rise.index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(input.receiver->c1Rise.values, (std::vector<double>{0.00161, 0.00167, 0.00172}));
  EXPECT_EQ(input.receiver->c1Fall.values, (std::vector<double>{0.00158, 0.00163, 0.00166}));
  EXPECT_EQ(input.receiver->c2Rise.values, (std::vector<double>{0.00181, 0.00185, 0.00193}));
  EXPECT_EQ(input.receiver->c2Fall.values, (std::vector<double>{0.00171, 0.00176, 0.00179}));
  EXPECT_EQ(cell.pin("X").direction, "output");
  EXPECT_EQ(cell.pin("X").capacitance, 0);
  EXPECT_FALSE(cell.pin("X").receiver.has_value());
  ASSERT_TRUE(cell.pin("X").maxCapacitance.has_value());
  EXPECT_EQ(*cell.pin("X").maxCapacitance, 0.1);
  EXPECT_FALSE(input.maxCapacitance.has_value());
  EXPECT_THROW(cell.pin("B"), Error);

  // NLDM tables
  ASSERT_EQ(cell.arcs.size(), 1u);
  const liberty::TimingArc& arc = cell.arc("X", "A");
  EXPECT_THROW(cell.arc("X", "B"), Error);
  EXPECT_THROW(cell.arc("A", "X"), Error);
  EXPECT_EQ(arc.timingSense, "positive_unate");
  EXPECT_EQ(arc.timingType, "combinational");
  EXPECT_EQ(arc.when, "");
  ASSERT_TRUE(arc.cellRise && arc.cellFall && arc.riseTransition && arc.fallTransition);
  EXPECT_EQ(arc.cellRise->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.cellRise->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.cellRise->values[1], (std::vector<double>{0.047, 0.069, 0.262}));
  EXPECT_EQ(arc.fallTransition->values[2], (std::vector<double>{0.077, 0.102, 0.381}));
  std::cout << "  rise_transition takes its indexes from template case_delay\n";
  EXPECT_EQ(arc.riseTransition->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.riseTransition->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.riseTransition->values[0], (std::vector<double>{0.018, 0.061, 0.472}));
  std::cout << "  cell_fall on the load-first template comes back slew-first\n";
  EXPECT_EQ(arc.cellFall->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.cellFall->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.cellFall->values[0], (std::vector<double>{0.027, 0.043, 0.187}));
  EXPECT_EQ(arc.cellFall->values[2], (std::vector<double>{0.126, 0.147, 0.305}));
  EXPECT_EQ(arc.cellFall->lookup(1, 0.01), 0.147);

  // CCS vectors
  ASSERT_TRUE(arc.currentRise && arc.currentFall);
  EXPECT_EQ(arc.currentRise->vectors.size(), 4u);
  EXPECT_EQ(arc.currentRise->slews(), (std::vector<double>{0.01, 0.1}));
  EXPECT_EQ(arc.currentRise->loads(), (std::vector<double>{0.001, 0.01}));
  const liberty::CurrentVector& rise = arc.currentRise->at(0.1, 0.001);
  EXPECT_EQ(rise.referenceTime, 0.145);
  EXPECT_EQ(rise.time, (std::vector<double>{0.1, 0.13, 0.15, 0.16, 0.175}));
  EXPECT_EQ(rise.current, (std::vector<double>{0.0005, 0.05, 0.19, 0.07, 0.002}));
  const liberty::CurrentVector& fall = arc.currentFall->at(0.01, 0.01);
  EXPECT_EQ(fall.referenceTime, 0.1082);
  EXPECT_EQ(fall.current.front(), -0.002);
  EXPECT_THROW(arc.currentRise->at(0.05, 0.001), Error);

  // Related pins and arc lookups
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  std::cout << "  related_pin naming two pins gives two arcs\n";
  const liberty::LibraryModel twoPins =
      liberty::readLibraryText(replaceOnce(text, "related_pin : \"A\";\n        timing_sense",
                                           "related_pin : \"A B\";\n        timing_sense"),
                               "reader_case.lib");
  EXPECT_EQ(twoPins.cells[0].arcs.size(), 2u);
  EXPECT_EQ(twoPins.cells[0].arc("X", "B").cellRise->values, arc.cellRise->values);
  const liberty::LibraryModel repeated = liberty::readLibraryText(
      replaceOnce(text, "related_pin : \"A\";\n        timing_sense", "related_pin : \"A A\";\n        timing_sense"),
      "reader_case.lib");
  EXPECT_THROW(repeated.cells[0].arc("X", "A"), Error);
  const liberty::LibraryModel noType =
      liberty::readLibraryText(replaceOnce(text, "        timing_type : combinational;\n", ""), "reader_case.lib");
  EXPECT_EQ(noType.cells[0].arcs[0].timingType, "combinational");

  EXPECT_THROW(liberty::readLibrary(caseFolder + "no_such_library.lib"), Error);
}

TEST(LibertyReader, ConvertsPicosecondsAndFemtofarads) {
  std::cout << "reading the same library in ns, pF, mA and in ps, fF, uA\n";
  const liberty::LibraryModel ns = liberty::readLibrary(caseFolder + "reader_case.lib");
  const liberty::LibraryModel ps = liberty::readLibrary(caseFolder + "reader_case_ps.lib");
  EXPECT_DOUBLE_EQ(ps.timeUnitNs, 0.001);
  EXPECT_DOUBLE_EQ(ps.capacitanceUnitPf, 0.001);
  EXPECT_DOUBLE_EQ(ps.currentUnitMa, 0.001);

  const liberty::CellModel& a = ns.cell("case_buf");
  const liberty::CellModel& b = ps.cell("case_buf");
  for (const char* name : {"A", "X"}) {
    EXPECT_DOUBLE_EQ(b.pin(name).capacitance, a.pin(name).capacitance);
    EXPECT_DOUBLE_EQ(b.pin(name).riseCapacitance, a.pin(name).riseCapacitance);
    EXPECT_DOUBLE_EQ(b.pin(name).fallCapacitance, a.pin(name).fallCapacitance);
  }
  EXPECT_DOUBLE_EQ(*b.pin("X").maxCapacitance, *a.pin("X").maxCapacitance);
  const auto& receiverA = *a.pin("A").receiver;
  const auto& receiverB = *b.pin("A").receiver;
  expectSameTable(receiverB.c1Rise, receiverA.c1Rise);
  expectSameTable(receiverB.c1Fall, receiverA.c1Fall);
  expectSameTable(receiverB.c2Rise, receiverA.c2Rise);
  expectSameTable(receiverB.c2Fall, receiverA.c2Fall);

  const liberty::TimingArc& arcA = a.arc("X", "A");
  const liberty::TimingArc& arcB = b.arc("X", "A");
  expectSameTable(*arcB.cellRise, *arcA.cellRise);
  expectSameTable(*arcB.cellFall, *arcA.cellFall);
  expectSameTable(*arcB.riseTransition, *arcA.riseTransition);
  expectSameTable(*arcB.fallTransition, *arcA.fallTransition);
  expectSameCcs(*arcB.currentRise, *arcA.currentRise);
  expectSameCcs(*arcB.currentFall, *arcA.currentFall);
  std::cout << "  cell_rise at 0.3 ns, 0.02 pF: " << arcA.cellRise->lookup(0.3, 0.02) << " ns and "
            << arcB.cellRise->lookup(0.3, 0.02) << " ns\n";
  EXPECT_DOUBLE_EQ(arcB.cellRise->lookup(0.3, 0.02), arcA.cellRise->lookup(0.3, 0.02));
}

TEST(LibertyReader, RejectsUnitsItCannotConvert) {
  std::cout << "reading libraries with missing or foreign units\n";
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  const std::string time = "  time_unit : \"1ns\";";
  const std::string load = "  capacitive_load_unit (1, pf);";
  const std::string current = "  current_unit : \"1mA\";";
  expectRejected(replaceOnce(text, time, "  time_unit : \"1min\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"1ks\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"1nV\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"ns\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"0ns\";"), "time_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (1, uh);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (1);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (x, pf);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, current, "  current_unit : \"1mV\";"), "current_unit");
  expectRejected(replaceOnce(text, time + "\n", ""), "library (");
  expectRejected(replaceOnce(text, load + "\n", ""), "library (");
  expectRejected(replaceOnce(text, current + "\n", ""), "library (");

  std::cout << "  a garbled or repeated max_capacitance\n";
  const std::string limit = "      max_capacitance : 0.1;";
  expectRejected(replaceOnce(text, limit, "      max_capacitance : 0.1x;"), "max_capacitance");
  const std::string twice = replaceOnce(text, limit, limit + "\n" + limit);
  expectRejectedAt(twice, lineOf(twice, "max_capacitance") + 1);

  std::cout << "  reading 10ps, 1ff and 100uA\n";
  std::string tens = replaceOnce(text, time, "  time_unit : \"10ps\";");
  tens = replaceOnce(tens, load, "  capacitive_load_unit (1, ff);");
  tens = replaceOnce(tens, current, "  current_unit : \"100uA\";");
  const liberty::LibraryModel scaled = liberty::readLibraryText(tens, "reader_case.lib");
  EXPECT_DOUBLE_EQ(scaled.timeUnitNs, 0.01);
  EXPECT_DOUBLE_EQ(scaled.capacitanceUnitPf, 0.001);
  EXPECT_DOUBLE_EQ(scaled.currentUnitMa, 0.1);
  EXPECT_DOUBLE_EQ(scaled.cells[0].arc("X", "A").cellRise->values[0][0], 0.00031);
  EXPECT_DOUBLE_EQ(*scaled.cells[0].pin("X").maxCapacitance, 0.0001);
}

TEST(LibertyReader, RejectsMalformedTables) {
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  const std::string cellRise = "cell_rise (case_delay) {";
  const std::string firstVector = "reference_time : 0.1083;";

  std::cout << "table values that do not match the indexes\n";
  expectRejected(replaceOnce(text, "\"0.047, 0.069, 0.262\"", "\"0.047, 0.069\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.047, 0.069, 0.262\"", "\"0.047, 0.069, 0.262, 0.3\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.148, 0.183, 0.395\");", "\"0.148, 0.183, 0.395\", \"1, 2, 3\");"),
                 "values (\"0.031");
  expectRejected(replaceOnce(text, "values (\"0.00161, 0.00167, 0.00172\");", "values (\"0.00161, 0.00167\");"),
                 "values (\"0.00161");

  std::cout << "indexes that do not ascend\n";
  expectRejected(replaceAfter(text, cellRise, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.1, 0.01, 1\");"),
                 "index_1 (\"0.1, 0.01, 1\");");
  expectRejected(replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 0.01\");"),
                 "index_2 (\"0.001, 0.01, 0.01\");");
  EXPECT_NO_THROW(liberty::readLibraryText(
      replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 0.0100001\");"),
      "reader_case.lib"));
  expectRejected(
      replaceAfter(text, "lu_table_template (case_delay) {", "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01, 1, 0.1\");"),
      "index_1 (\"0.01, 1, 0.1\");");

  std::cout << "a table with one-point indexes\n";
  expectRejected(replaceAfter(replaceAfter(text, cellRise, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01\");"),
                              cellRise,
                              "values (\"0.031, 0.052, 0.241\", \\\n                  \"0.047, 0.069, 0.262\", \\\n"
                              "                  \"0.148, 0.183, 0.395\");",
                              "values (\"0.031, 0.052, 0.241\");"),
                 cellRise);

  std::cout << "tables without indexes of their own or from the template\n";
  std::string bare = replaceAfter(text, "lu_table_template (case_delay) {",
                                  "    index_1 (\"0.01, 0.1, 1\");\n    index_2 (\"0.001, 0.01, 0.1\");\n", "");
  expectRejected(bare, "rise_transition (case_delay)");
  expectRejected(replaceOnce(text, cellRise, "cell_rise (case_missing) {"), "cell_rise (case_missing)");
  expectRejected(replaceOnce(text, cellRise, "cell_rise (scalar) {"), "cell_rise (scalar)");
  expectRejected(replaceOnce(text, "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.01, 0.1, 1\");",
                             "    variable_2 : input_transition_time;\n    index_1 (\"0.01, 0.1, 1\");"),
                 "variable_2 : input_transition_time");

  std::cout << "missing and garbled numbers\n";
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"0.031, , 0.241\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"0.031, 0.05z2, 0.241\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"\""), "values (\"\"");
  expectRejected(replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 1e\");"),
                 "index_2 (\"0.001, 0.01, 1e\");");
  expectRejected(replaceOnce(text, "capacitance : 0.00171;", "capacitance : 0.00171x;"), "capacitance : 0.00171x;");
  expectRejected(replaceOnce(text, "      capacitance : 0.00171;\n", ""), "pin (\"A\")");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\", \\", "\"0.031, 0.052, 0.241\" \\"), "\"0.047, 0.069");

  std::cout << "current vectors with mismatched lengths, no reference_time or a broken grid\n";
  expectRejected(replaceOnce(text, "values (\"0.001, 0.2, 0.35, 0.12, 0.004\");", "values (\"0.001, 0.2, 0.35, 0.12\");"),
                 "values (\"0.001, 0.2, 0.35, 0.12\");");
  expectRejected(replaceOnce(text, "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125\");",
                             "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125, 0.14\");"),
                 "values (\"0.001, 0.2, 0.35, 0.12, 0.004\");");
  expectRejected(replaceOnce(text, "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125\");",
                             "index_3 (\"0.1, 0.11, 0.105, 0.115, 0.125\");"),
                 "index_3 (\"0.1, 0.11, 0.105");
  expectRejected(replaceOnce(text, "            " + firstVector + "\n", ""), "vector (case_current)");
  expectRejected(replaceOnce(text, firstVector, "reference_time : 0.1083x;"), "reference_time : 0.1083x;");
  expectRejected(replaceOnce(text, firstVector, "reference_time : ;"), "reference_time : ;");
  expectRejected(replaceAfter(text, firstVector, "index_1 (\"0.01\");", "index_1 (\"0.01, 0.1\");"),
                 "vector (case_current)");
  const std::string lastVector =
      "          vector (case_current) {\n"
      "            reference_time : 0.146;\n"
      "            index_1 (\"0.1\");\n"
      "            index_2 (\"0.01\");\n"
      "            index_3 (\"0.1, 0.14, 0.16, 0.19, 0.24\");\n"
      "            values (\"0.0005, 0.16, 0.3, 0.11, 0.004\");\n"
      "          }\n";
  expectRejected(replaceOnce(text, lastVector, ""), "output_current_rise ()");
  expectRejectedAt(replaceAfter(text, "reference_time : 0.146;", "index_2 (\"0.01\");", "index_2 (\"0.001\");"),
                   lineOf(text, "reference_time : 0.146;") - 1);
  expectRejected(replaceAfter(text, "reference_time : 0.146;", "index_2 (\"0.01\");", "index_2 (\"0.02\");"),
                 "output_current_rise ()");

  std::cout << "receiver capacitance and arcs with parts missing\n";
  const std::string lastReceiver =
      "        receiver_capacitance2_fall (case_receiver) {\n"
      "          index_1 (\"0.01, 0.1, 1\");\n"
      "          values (\"0.00171, 0.00176, 0.00179\");\n"
      "        }\n";
  expectRejected(replaceOnce(text, lastReceiver, ""), "receiver_capacitance ()");
  expectRejected(replaceOnce(text, "        related_pin : \"A\";\n        timing_sense", "        timing_sense"),
                 "timing ()");
  expectRejected(replaceOnce(text, "      direction : input;\n", ""), "pin (\"A\")");
  const size_t riseStart = text.find("        cell_rise (case_delay) {");
  const std::string riseBlock = text.substr(riseStart, text.find("        rise_transition") - riseStart);
  expectRejectedAt(replaceOnce(text, riseBlock, riseBlock + riseBlock),
                   lineOf(text, cellRise) + static_cast<int>(std::count(riseBlock.begin(), riseBlock.end(), '\n')));
}

TEST(LibertyReader, RejectsBrokenSyntax) {
  std::cout << "reading a library whose syntax is broken\n";
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  expectRejected(replaceOnce(text, "timing_sense : positive_unate;", "timing_sense : positive_unate"),
                 "timing_sense : positive_unate");
  const std::string cut = text.substr(0, text.find("output_current_fall"));
  try {
    liberty::readLibraryText(cut, "reader_case.lib");
    ADD_FAILURE() << "no error for a truncated library";
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
  }
}

// Vector with three samples at a grid point
liberty::CurrentVector gridVector(double slew, double load) {
  return {slew, load, 0.1, {0.1, 0.2, 0.3}, {0.1, 0.2, 0.0}};
}

TEST(LibertyCcs, FindsVectorsByGridPoint) {
  std::cout << "finding vectors by slew and load\n";
  liberty::CcsTable table;
  for (double slew : {0.02, 0.2})
    for (double load : {0.002, 0.02}) table.vectors.push_back(gridVector(slew, load));
  EXPECT_NO_THROW(table.at(0.02 * (1 + 1e-12), 0.002));
  EXPECT_THROW(table.at(0.02, 0.003), Error);
  liberty::CcsTable doubled = table;
  doubled.vectors.push_back(doubled.vectors[0]);
  EXPECT_THROW(doubled.at(0.02, 0.002), Error);
}

TEST(LibertyReader, ReadsWrittenHeader) {
  const std::filesystem::path kit = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "writing the header read from " << kit << " and a cell of its own\n";
  const liberty::HeaderInfo header = liberty::readKitHeader(kit, {"sky130_fd_sc_hd__clkbuf_8"});
  const std::string text =
      liberty::writeLibraryHeader(header, "vorcc_reader_case", liberty::sizedTemplates({writtenCell})) + writtenCell + "}\n";
  const liberty::LibraryModel library = liberty::readLibraryText(text, "written.lib");

  std::cout << "  units: " << library.timeUnitNs << " ns, " << library.capacitanceUnitPf << " pF, "
            << library.currentUnitMa << " mA\n";
  EXPECT_EQ(library.name, "vorcc_reader_case");
  EXPECT_DOUBLE_EQ(library.timeUnitNs, header.timeUnit.si() / 1e-9);
  EXPECT_DOUBLE_EQ(library.capacitanceUnitPf, header.capacitiveLoadUnit.si() / 1e-12);
  EXPECT_DOUBLE_EQ(library.currentUnitMa, header.currentUnit.si() / 1e-3);

  const double time = library.timeUnitNs;
  const double capacitance = library.capacitanceUnitPf;
  const liberty::CellModel& cell = library.cell("reader_case__buf_1");
  EXPECT_DOUBLE_EQ(cell.pin("A").capacitance, 0.00171 * capacitance);
  EXPECT_DOUBLE_EQ(cell.pin("A").receiver->c2Fall.values.back(), 0.00179 * capacitance);
  const liberty::TimingArc& arc = cell.arc("X", "A");
  EXPECT_DOUBLE_EQ(arc.cellRise->index2.back(), 0.05 * capacitance);
  EXPECT_DOUBLE_EQ(arc.cellRise->values[1][1], 0.395 * time);
  EXPECT_FALSE(arc.cellFall.has_value());
  EXPECT_EQ(arc.currentRise->slews().size(), 2u);
  EXPECT_DOUBLE_EQ(arc.currentRise->at(0.5 * time, 0.05 * capacitance).current[1], 0.3 * library.currentUnitMa);
}

TEST(LibertyReader, NamedCellsOnly) {
  std::string text = "library (\"two\") {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
                     "  current_unit : \"1mA\";\n"
                     "  cell (\"good\") {\n    pin (\"A\") {\n      direction : input;\n      capacitance : 0.001;\n    }\n  }\n"
                     "  cell (\"refused\") {\n    pin (\"A\") {\n      direction : input;\n    }\n  }\n}\n";
  std::cout << "reader: a cell the reader refuses is skipped when only another is named\n";
  EXPECT_THROW(liberty::readLibraryText(text, "two.lib"), Error);
  auto library = liberty::readLibraryText(text, "two.lib", {"good"});
  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_DOUBLE_EQ(library.cell("good").pin("A").capacitance, 0.001);
  EXPECT_THROW(liberty::readLibraryText(text, "two.lib", {"good", "absent"}), Error);
}
