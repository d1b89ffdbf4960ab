// Liberty parser tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"

using vorcc::Error;
namespace liberty = vorcc::liberty;

namespace {

const std::string caseFolder = std::string(VORCC_SOURCE_DIR) + "/tests/cases/header/";

// Expect a parse error whose message names the given line
void expectErrorAtLine(const std::string& text, int line) {
  try {
    liberty::parse(text, "case.lib");
    ADD_FAILURE() << "no error for:\n" << text;
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
    EXPECT_NE(std::string(error.what()).find("case.lib:" + std::to_string(line) + ":"), std::string::npos)
        << error.what();
  }
}

const char* commented = R"(/* opening comment
   over two lines */
library (demo) {
  define (note, library, string);
  define ( other , cell , "float" ) ;
  // line comment with "quote and { brace
  time_unit : "1ns"; /* trailing */
  nom_voltage : \
      1.8;
  capacitive_load_unit (1, "pf");
  pin_name : "a/b"; // text after a value
  bus_naming_style : "%s[%d]";
  cell ("demo__inv_1") {
    area : 1.25;
    pin (A) { direction : input; }
    pin ("Y") {
      timing () {
        cell_rise (del_1_7_7) {
          index_1 ("0.01, 0.02");
          values ("1, 2", \
                  "3, 4");
          note : "one \
two";
        }
      }
    }
  }
  bus (D[3:0]) { }
}
)";

}

TEST(LibertyParser, ReadsCommentsContinuationsAndDefines) {
  std::cout << "parsing a library with comments, continuations and define()\n";
  liberty::Group library = liberty::parse(commented, "case.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "demo");
  EXPECT_EQ(library.line, 3);

  std::vector<const liberty::ComplexAttribute*> defines = library.complexAll("define");
  ASSERT_EQ(defines.size(), 2u);
  EXPECT_EQ(defines[0]->values, (std::vector<std::string>{"note", "library", "string"}));
  EXPECT_EQ(defines[1]->values, (std::vector<std::string>{"other", "cell", "float"}));
  EXPECT_EQ(defines[1]->line, 5);

  EXPECT_EQ(library.requireSimple("time_unit"), "1ns");
  EXPECT_TRUE(library.findSimple("time_unit")->quoted);
  EXPECT_DOUBLE_EQ(library.requireNumber("nom_voltage"), 1.8);
  EXPECT_EQ(library.findSimple("nom_voltage")->line, 8);
  EXPECT_EQ(library.requireSimple("pin_name"), "a/b");
  EXPECT_EQ(library.requireSimple("bus_naming_style"), "%s[%d]");
  EXPECT_EQ(library.requireComplex("capacitive_load_unit").values, (std::vector<std::string>{"1", "pf"}));

  const liberty::Group& cell = library.requireChild("cell", "demo__inv_1");
  EXPECT_EQ(cell.line, 13);
  ASSERT_EQ(cell.children("pin").size(), 2u);
  EXPECT_EQ(cell.requireChild("pin", "A").requireSimple("direction"), "input");
  EXPECT_FALSE(cell.requireChild("pin", "A").findSimple("direction")->quoted);

  const liberty::Group& table = cell.requireChild("pin", "Y").children("timing").at(0)->groups.at(0);
  EXPECT_EQ(table.type, "cell_rise");
  EXPECT_EQ(table.name(), "del_1_7_7");
  EXPECT_EQ(table.line, 18);
  EXPECT_EQ(liberty::parseNumberList(table.requireComplex("index_1").values.at(0)),
            (std::vector<double>{0.01, 0.02}));
  std::vector<std::vector<double>> rows = liberty::parseNumberRows(table.requireComplex("values"));
  EXPECT_EQ(rows, (std::vector<std::vector<double>>{{1, 2}, {3, 4}}));
  EXPECT_EQ(table.findSimple("note")->value, "one two");
  EXPECT_EQ(table.findSimple("note")->line, 22);

  const liberty::Group* bus = library.findChild("bus", "D[3:0]");
  ASSERT_NE(bus, nullptr);
  EXPECT_EQ(bus->line, 28);
}

TEST(LibertyParser, RejectsGarbledInput) {
  std::cout << "parsing garbled inputs, each must fail at its line\n";
  expectErrorAtLine("library (x) {\n  a : 1;\n  b : 2\n  c : 3;\n}\n", 3);
  expectErrorAtLine("library (x) {\n  a : 1;\n  b (\"1, 2\")\n  c : 3;\n}\n", 3);
  expectErrorAtLine("library (x) {\n  a : 1;\n}\n}\n", 4);
  expectErrorAtLine("library (x) {\n  cell (y) {\n    a : 1;\n  }\n  b : \"open\n  c : 2;\n}\n", 5);
  expectErrorAtLine("library (x) {\n  a : 1;\n  /* never closed\n  b : 2;\n}\n", 3);
  expectErrorAtLine("library (x) {\n  a : ;\n}\n", 2);
  expectErrorAtLine("library (x) {\n  a : 1 2;\n}\n", 2);
  expectErrorAtLine("library (x) {\n  index_1 (\"1\" \"2\");\n}\n", 2);
  expectErrorAtLine("library (x) {\n  a : 1; \\ b : 2;\n}\n", 2);
  expectErrorAtLine("library (x) {\n  pin (A {\n  }\n}\n", 2);
  expectErrorAtLine("library (x) {\n  a : 1;\n}\nlibrary (y) {\n}\n", 4);
  expectErrorAtLine("/* only a comment */\n", 2);
}

TEST(LibertyParser, RejectsTruncatedInput) {
  std::cout << "parsing truncated inputs\n";
  expectErrorAtLine("library (x) {\n  cell (y) {\n    a : 1;\n", 4);
  expectErrorAtLine("library (x) {\n  cell (y) {\n    values (\"1, 2\", \\\n", 4);
  expectErrorAtLine("library (x) {\n  a : \"1ns", 2);

  EXPECT_THROW(liberty::parseFile(caseFolder + "truncated.lib"), Error);
  try {
    liberty::parseFile(caseFolder + "truncated.lib");
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
    EXPECT_NE(std::string(error.what()).find("opened at line"), std::string::npos);
  }
}

TEST(LibertyParser, RejectsMissingFile) {
  std::cout << "reading a Liberty file that does not exist\n";
  EXPECT_THROW(liberty::parseFile(caseFolder + "absent.lib"), Error);
}

TEST(LibertyParser, ParsesNumberLists) {
  std::cout << "parsing number lists\n";
  EXPECT_EQ(liberty::parseNumberList("0.01, 0.023"), (std::vector<double>{0.01, 0.023}));
  EXPECT_EQ(liberty::parseNumberList(" -1e-3,+2.5 ,3 "), (std::vector<double>{-1e-3, 2.5, 3}));
  EXPECT_EQ(liberty::parseNumberList("7"), (std::vector<double>{7}));
  for (const char* garbage : {"", " ", "0.1, abc", "0.1,,0.2", "0.1, 0.2,", "1 2", "nan", "inf", "0.1x", "--1"}) {
    EXPECT_THROW(liberty::parseNumberList(garbage), Error) << "'" << garbage << "'";
  }
  EXPECT_THROW(liberty::parseNumber("1.8V"), Error);
  liberty::ComplexAttribute empty{"values", {}, 9};
  EXPECT_THROW(liberty::parseNumberRows(empty), Error);
}

TEST(LibertyParser, ParsesShippedLibrary) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "parsing " << path << "\n";
  const auto start = std::chrono::steady_clock::now();
  liberty::Group library = liberty::parseFile(path);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "  parsed " << library.children("cell").size() << " cells in " << seconds << " s\n";

  EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(library.children("cell").size(), 428u);
  const liberty::Group& cell = library.requireChild("cell", "sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(cell.line, 13938);
  const liberty::Group& output = cell.requireChild("pin", "Y");
  const liberty::Group& table = output.children("timing").at(0)->groups.at(0);
  std::vector<std::vector<double>> values = liberty::parseNumberRows(table.requireComplex("values"));
  EXPECT_EQ(values.size(), 7u);
  EXPECT_EQ(values.at(6).size(), 7u);
}

TEST(LibertyParser, RejectsTruncatedShippedLibrary) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hd", "tt");
  const std::string text = liberty::readText(path);
  for (double fraction : {0.0001, 0.5, 0.9999}) {
    const size_t length = static_cast<size_t>(text.size() * fraction);
    std::cout << "parsing the shipped library cut at byte " << length << "\n";
    EXPECT_THROW(liberty::parse(std::string_view(text).substr(0, length), path.string()), Error);
  }
  const size_t lastBrace = text.rfind('}');
  ASSERT_NE(lastBrace, std::string::npos);
  EXPECT_THROW(liberty::parse(std::string_view(text).substr(0, lastBrace), path.string()), Error);
}

TEST(LibertyParser, FilterDropsStatementsButChecksThem) {
  std::cout << "parsing with a filter that drops cells and values\n";
  liberty::ParseFilter filter;
  filter.keepGroup = [](const std::vector<const liberty::Group*>& path, const std::string& type,
                        const std::vector<std::string>&) { return !(path.size() == 1 && type == "bus"); };
  filter.keepAttribute = [](const std::vector<const liberty::Group*>&, const std::string& name) {
    return name != "values";
  };
  liberty::Group library = liberty::parse(commented, "case.lib", &filter);
  EXPECT_EQ(library.findChild("bus", "D[3:0]"), nullptr);
  const liberty::Group& table =
      library.requireChild("cell", "demo__inv_1").requireChild("pin", "Y").children("timing").at(0)->groups.at(0);
  EXPECT_EQ(table.findComplex("values"), nullptr);
  EXPECT_NE(table.findComplex("index_1"), nullptr);

  EXPECT_THROW(liberty::parse("library (x) {\n  bus (y) {\n    a : 1\n  }\n}\n", "case.lib", &filter), Error);
}

TEST(LibertyParser, ReadsCcsGroups) {
  std::cout << "parsing output_current vectors and receiver capacitance\n";
  const char* text = R"(library (ccs) {
  cell (inv) {
    pin (A) {
      receiver_capacitance () {
        receiver_capacitance1_rise (vorcc_receiver_cap) {
          index_1 ("0.01, 0.1");
          values ("0.0021, 0.0023");
        }
      }
    }
    pin (Y) {
      timing () {
        output_current_rise () {
          vector (vorcc_output_current) {
            reference_time : 0.05;
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.05, 0.06, 0.08");
            values ("0.1, 0.3, 0.01");
          }
          vector (vorcc_output_current) {
            reference_time : 0.05;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0.05, 0.07, 0.1");
            values ("0.1, 0.3, 0.01");
          }
        }
      }
    }
  }
}
)";
  const liberty::Group library = liberty::parse(text, "ccs.lib");
  const liberty::Group& cell = library.requireChild("cell", "inv");
  const liberty::Group& receiver =
      cell.requireChild("pin", "A").children("receiver_capacitance").at(0)->requireChild(
          "receiver_capacitance1_rise", "vorcc_receiver_cap");
  EXPECT_EQ(liberty::parseNumberRows(receiver.requireComplex("values")),
            (std::vector<std::vector<double>>{{0.0021, 0.0023}}));

  const liberty::Group& current =
      *cell.requireChild("pin", "Y").children("timing").at(0)->children("output_current_rise").at(0);
  const std::vector<const liberty::Group*> vectors = current.children("vector");
  ASSERT_EQ(vectors.size(), 2u);
  EXPECT_EQ(vectors[1]->requireNumber("reference_time"), 0.05);
  EXPECT_EQ(liberty::parseNumberList(vectors[1]->requireComplex("index_2").values.at(0)),
            (std::vector<double>{0.01}));
  EXPECT_EQ(liberty::parseNumberList(vectors[1]->requireComplex("index_3").values.at(0)),
            (std::vector<double>{0.05, 0.07, 0.1}));
  EXPECT_EQ(vectors[1]->line, 21);
}

TEST(LibertyParser, RejectsBrokenGzip) {
  const std::filesystem::path path =
      std::filesystem::temp_directory_path() / ("vorcc_parser_test_" + std::to_string(::getpid()) + ".lib.gz");
  std::ofstream(path) << "library (x) {\n}\n";
  std::cout << "reading " << path << ", which is not gzip data\n";
  EXPECT_THROW(liberty::parseFile(path), Error);
  std::filesystem::remove(path);
}
