// Kit header reader and library header writer tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "test_support.h"

using vorcc::Error;
namespace liberty = vorcc::liberty;
namespace json = boost::json;

namespace {

const std::string caseFolder = std::string(VORCC_SOURCE_DIR) + "/tests/cases/header/";
const std::vector<std::string> sixCells = {"a221oi_1", "clkbuf_8", "mux2i_2", "fa_2", "ebufn_4", "sdfrtp_1"};

std::string readFile(const std::string& path) { return liberty::readText(path); }

// Scratch folder for generated variants, removed with the fixture
class ScratchFolder {
 public:
  ScratchFolder() {
    path_ = std::filesystem::temp_directory_path() / ("vorcc_header_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(path_);
  }
  ~ScratchFolder() {
    std::error_code code;
    std::filesystem::remove_all(path_, code);
  }
  std::filesystem::path write(const std::string& name, const std::string& text) const {
    std::filesystem::path file = path_ / name;
    std::ofstream(file) << text;
    return file;
  }
  const std::filesystem::path& path() const { return path_; }

 private:
  std::filesystem::path path_;
};

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

void expectRejected(const std::filesystem::path& path, const std::vector<std::string>& cells) {
  try {
    liberty::readKitHeader(path, cells);
    ADD_FAILURE() << "no error for " << path;
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
  }
}

// The message of the read's error, which the test expects
std::string rejection(const std::filesystem::path& path, const std::vector<std::string>& cells) {
  try {
    liberty::readKitHeader(path, cells);
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
    return error.what();
  }
  ADD_FAILURE() << "no error for " << path;
  return "";
}

std::vector<const liberty::ComplexAttribute*> vddMaps(const liberty::Group& library) {
  std::vector<const liberty::ComplexAttribute*> found;
  for (const liberty::ComplexAttribute* entry : library.complexAll("voltage_map"))
    if (!entry->values.empty() && entry->values[0] == "VDD") found.push_back(entry);
  return found;
}

void visit(const liberty::Group& group, const std::function<void(const liberty::Group&)>& action) {
  action(group);
  for (const liberty::Group& child : group.groups) visit(child, action);
}

// A header whose rise and fall values all differ
liberty::HeaderInfo handMadeHeader(bool swapped) {
  liberty::HeaderInfo header;
  header.source = "hand made";
  header.libraryName = "hand_made";
  header.delayModel = "table_lookup";
  double a = swapped ? 60 : 40;
  double b = swapped ? 40 : 60;
  header.inputThresholdRise = a;
  header.inputThresholdFall = b;
  header.outputThresholdRise = a + 5;
  header.outputThresholdFall = b - 5;
  header.slewLowerRise = swapped ? 30 : 10;
  header.slewLowerFall = swapped ? 10 : 30;
  header.slewUpperRise = swapped ? 70 : 90;
  header.slewUpperFall = swapped ? 90 : 70;
  header.slewDerate = 0.6;
  header.timeUnit = {100, "ps"};
  header.voltageUnit = {1, "V"};
  header.currentUnit = {1, "uA"};
  header.pullingResistanceUnit = {1, "ohm"};
  header.leakagePowerUnit = {1, "pW"};
  header.capacitiveLoadUnit = {1, "ff"};
  header.nomProcess = 1.1;
  header.nomVoltage = 1.7;
  header.nomTemperature = 85;
  header.defaultOperatingConditions = "case_op";
  header.operatingConditions = {"case_op", 1.2, 1.65, 80, "worst_case_tree"};
  header.voltageMaps = {{"VPWR", 1.65}, {"VGND", 0}, {"VPB", 1.6}};
  header.driverWaveform = {"waveform_template", "input_net_transition", "normalized_voltage", "ramp",
                           {0.02, 0.3, 1.2}, {0, 1}, {{0, 0.025}, {0, 0.375}, {0, 1.5}}};
  return header;
}

void expectSameLibraryLevel(const liberty::HeaderInfo& read, const liberty::HeaderInfo& written) {
  EXPECT_EQ(read.delayModel, written.delayModel);
  EXPECT_EQ(read.inputThresholdRise, written.inputThresholdRise);
  EXPECT_EQ(read.inputThresholdFall, written.inputThresholdFall);
  EXPECT_EQ(read.outputThresholdRise, written.outputThresholdRise);
  EXPECT_EQ(read.outputThresholdFall, written.outputThresholdFall);
  EXPECT_EQ(read.slewLowerRise, written.slewLowerRise);
  EXPECT_EQ(read.slewLowerFall, written.slewLowerFall);
  EXPECT_EQ(read.slewUpperRise, written.slewUpperRise);
  EXPECT_EQ(read.slewUpperFall, written.slewUpperFall);
  EXPECT_EQ(read.slewDerate, written.slewDerate);
  for (auto [got, want] : {std::pair{&read.timeUnit, &written.timeUnit},
                           {&read.voltageUnit, &written.voltageUnit},
                           {&read.currentUnit, &written.currentUnit},
                           {&read.pullingResistanceUnit, &written.pullingResistanceUnit},
                           {&read.leakagePowerUnit, &written.leakagePowerUnit},
                           {&read.capacitiveLoadUnit, &written.capacitiveLoadUnit}}) {
    EXPECT_EQ(got->value, want->value);
    EXPECT_EQ(got->suffix, want->suffix);
  }
  EXPECT_EQ(read.nomProcess, written.nomProcess);
  EXPECT_EQ(read.nomVoltage, written.nomVoltage);
  EXPECT_EQ(read.nomTemperature, written.nomTemperature);
  EXPECT_EQ(read.defaultOperatingConditions, written.defaultOperatingConditions);
  EXPECT_EQ(read.operatingConditions.name, written.operatingConditions.name);
  EXPECT_EQ(read.operatingConditions.process, written.operatingConditions.process);
  EXPECT_EQ(read.operatingConditions.voltage, written.operatingConditions.voltage);
  EXPECT_EQ(read.operatingConditions.temperature, written.operatingConditions.temperature);
  EXPECT_EQ(read.operatingConditions.treeType, written.operatingConditions.treeType);
  ASSERT_EQ(read.voltageMaps.size(), written.voltageMaps.size());
  for (size_t i = 0; i < read.voltageMaps.size(); ++i) {
    EXPECT_EQ(read.voltageMaps[i].name, written.voltageMaps[i].name);
    EXPECT_EQ(read.voltageMaps[i].voltage, written.voltageMaps[i].voltage);
  }
  const liberty::DriverWaveform& got = read.driverWaveform;
  const liberty::DriverWaveform& want = written.driverWaveform;
  EXPECT_EQ(got.templateName, want.templateName);
  EXPECT_EQ(got.variable1, want.variable1);
  EXPECT_EQ(got.variable2, want.variable2);
  EXPECT_EQ(got.name, want.name);
  EXPECT_EQ(got.index1, want.index1);
  EXPECT_EQ(got.index2, want.index2);
  EXPECT_EQ(got.values, want.values);
}

}

TEST(KitHeader, ReadsShippedTtHeader) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "reading the header and grids of six cells from " << path << "\n";
  const liberty::HeaderInfo header = liberty::readKitHeader(path, sixCells);

  EXPECT_EQ(header.libraryName, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(header.delayModel, "table_lookup");
  EXPECT_EQ(header.inputThresholdRise, 50);
  EXPECT_EQ(header.inputThresholdFall, 50);
  EXPECT_EQ(header.outputThresholdRise, 50);
  EXPECT_EQ(header.outputThresholdFall, 50);
  EXPECT_EQ(header.slewLowerRise, 20);
  EXPECT_EQ(header.slewLowerFall, 20);
  EXPECT_EQ(header.slewUpperRise, 80);
  EXPECT_EQ(header.slewUpperFall, 80);
  EXPECT_EQ(header.slewDerate, 1.0);

  EXPECT_EQ(header.timeUnit.text(), "1ns");
  EXPECT_EQ(header.voltageUnit.text(), "1V");
  EXPECT_EQ(header.currentUnit.text(), "1mA");
  EXPECT_EQ(header.pullingResistanceUnit.text(), "1kohm");
  EXPECT_EQ(header.leakagePowerUnit.text(), "1nW");
  EXPECT_EQ(header.capacitiveLoadUnit.value, 1);
  EXPECT_EQ(header.capacitiveLoadUnit.suffix, "pf");
  EXPECT_DOUBLE_EQ(header.timeUnit.si(), 1e-9);
  EXPECT_DOUBLE_EQ(header.voltageUnit.si(), 1);
  EXPECT_DOUBLE_EQ(header.currentUnit.si(), 1e-3);
  EXPECT_DOUBLE_EQ(header.pullingResistanceUnit.si(), 1e3);
  EXPECT_DOUBLE_EQ(header.leakagePowerUnit.si(), 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitiveLoadUnit.si(), 1e-12);

  EXPECT_EQ(header.nomProcess, 1);
  EXPECT_EQ(header.nomVoltage, 1.8);
  EXPECT_EQ(header.nomTemperature, 25);
  EXPECT_EQ(header.defaultOperatingConditions, "tt_025C_1v80");
  EXPECT_EQ(header.operatingConditions.name, "tt_025C_1v80");
  EXPECT_EQ(header.operatingConditions.process, 1);
  EXPECT_EQ(header.operatingConditions.voltage, 1.8);
  EXPECT_EQ(header.operatingConditions.temperature, 25);
  EXPECT_EQ(header.operatingConditions.treeType, "balanced_tree");

  ASSERT_EQ(header.voltageMaps.size(), 8u);
  EXPECT_EQ(header.voltageMaps.front().name, "VSS");
  EXPECT_EQ(header.voltageMaps.front().voltage, 0);
  EXPECT_EQ(header.voltageMaps[6].name, "VPWR");
  EXPECT_EQ(header.voltageMaps[6].voltage, 1.8);

  const liberty::DriverWaveform& driver = header.driverWaveform;
  EXPECT_EQ(driver.templateName, "driver_waveform_template");
  EXPECT_EQ(driver.variable1, "input_net_transition");
  EXPECT_EQ(driver.variable2, "normalized_voltage");
  EXPECT_EQ(driver.name, "ramp");
  ASSERT_EQ(driver.index1.size(), 8u);
  EXPECT_EQ(driver.index1.front(), 0.01);
  EXPECT_EQ(driver.index1.back(), 1.5);
  EXPECT_EQ(driver.index2, (std::vector<double>{0, 0.5, 1}));
  ASSERT_EQ(driver.values.size(), 8u);
  EXPECT_EQ(driver.values.back(), (std::vector<double>{0, 1.25, 2.5}));
}

TEST(KitHeader, ReadsGridsOfSixCells) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hd", "tt");
  const liberty::HeaderInfo header = liberty::readKitHeader(path, sixCells);
  ASSERT_EQ(header.cells.size(), 6u);
  for (const liberty::CellGrids& cell : header.cells) {
    std::cout << "  " << cell.libertyName << ": " << cell.pins.size() << " pins, " << cell.timing.size()
              << " timing arcs, " << cell.power.size() << " internal_power groups\n";
    EXPECT_FALSE(cell.timing.empty());
    EXPECT_FALSE(cell.power.empty());
    EXPECT_FALSE(header.defaultGrid(cell.name).index1.empty());
  }

  const liberty::Grid& grid = header.defaultGrid("a221oi_1");
  ASSERT_EQ(grid.index1.size(), 7u);
  EXPECT_EQ(grid.index1.front(), 0.01);
  EXPECT_EQ(grid.index1.back(), 1.5);
  ASSERT_EQ(grid.index2.size(), 7u);
  EXPECT_EQ(grid.index2.front(), 0.0005);
  EXPECT_EQ(grid.templateName, "del_1_7_7");
  EXPECT_EQ(header.gridFor("a221oi_1", "Y", "A1", "cell_rise"), grid);
  EXPECT_EQ(header.gridFor("sky130_fd_sc_hd__a221oi_1", "Y", "C1", "fall_transition").index1.size(), 7u);

  const liberty::CellGrids& flop = header.cell("sdfrtp_1");
  EXPECT_EQ(flop.libertyName, "sky130_fd_sc_hd__sdfrtp_1");
  const liberty::Grid& setup = header.gridFor("sdfrtp_1", "D", "CLK", "rise_constraint", "setup_rising");
  EXPECT_EQ(setup.templateName, "vio_3_3_1");
  EXPECT_EQ(setup.index1, (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_EQ(setup.index2, (std::vector<double>{0.01, 0.5, 1.5}));
  const liberty::Grid& pulse = header.gridFor("sdfrtp_1", "CLK", "CLK", "rise_constraint", "min_pulse_width");
  EXPECT_EQ(pulse.index1.size(), 3u);
  EXPECT_TRUE(pulse.index2.empty());

  bool sawQ = false;
  for (const liberty::PinInfo& pin : flop.pins)
    if (pin.name == "Q") {
      sawQ = true;
      EXPECT_EQ(pin.direction, "output");
    }
  EXPECT_TRUE(sawQ);

  const liberty::CellGrids& buffer = header.cell("ebufn_4");
  int enable = 0;
  int disable = 0;
  for (const liberty::TimingGrids& arc : buffer.timing) {
    if (arc.timingType == "three_state_enable") ++enable;
    if (arc.timingType == "three_state_disable") ++disable;
  }
  EXPECT_EQ(enable, 1);
  EXPECT_EQ(disable, 1);
  EXPECT_TRUE(header.gridFor("ebufn_4", "Z", "TE_B", "rise_transition", "three_state_disable").index1.empty());
  EXPECT_EQ(header.gridFor("ebufn_4", "Z", "TE_B", "rise_transition", "three_state_enable").index1.size(), 7u);
  EXPECT_THROW(header.gridFor("ebufn_4", "Z", "TE_B", "rise_transition"), Error);
  EXPECT_THROW(header.gridFor("ebufn_4", "Z", "B", "cell_rise"), Error);
  EXPECT_THROW(header.cell("inv_1"), Error);
}

TEST(KitHeader, KeepsNoTableValues) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "parsing " << path << " through the header filter\n";
  const liberty::ParseFilter filter = liberty::kitHeaderFilter(sixCells);
  const liberty::Group library = liberty::parseFile(path, &filter);
  const std::vector<const liberty::Group*> cells = library.children("cell");
  EXPECT_EQ(cells.size(), 6u);

  int tables = 0;
  for (const liberty::Group* cell : cells) {
    visit(*cell, [&tables](const liberty::Group& group) {
      EXPECT_EQ(group.findComplex("values"), nullptr) << group.describe();
      for (const liberty::Attribute& attribute : group.simple) {
        EXPECT_TRUE(attribute.name == "direction" || attribute.name == "related_pin" ||
                    attribute.name == "timing_type" || attribute.name == "timing_sense" || attribute.name == "when")
            << attribute.name << " kept at line " << attribute.line;
      }
      if (group.findComplex("index_1")) ++tables;
    });
  }
  std::cout << "  " << tables << " tables kept with their indexes only\n";
  EXPECT_GT(tables, 100);
  EXPECT_NE(library.children("normalized_driver_waveform").at(0)->findComplex("values"), nullptr);
}

TEST(KitHeader, ReadsHdllKit) {
  const std::filesystem::path path = liberty::kitLiberty("sky130hdll", "tt");
  std::cout << "reading the compressed hdll Liberty " << path << "\n";
  const liberty::HeaderInfo header = liberty::readKitHeader(path, {"a221oi_1"});
  EXPECT_EQ(header.libraryName, "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_EQ(header.slewDerate, 0.75);
  EXPECT_TRUE(header.driverWaveform.templateName.empty());
  EXPECT_EQ(header.defaultGrid("a221oi_1").index1.front(), 0.01);
}

TEST(KitHeader, ReadsSmallCase) {
  std::cout << "reading tests/cases/header/small_kit.lib\n";
  const liberty::HeaderInfo header = liberty::readKitHeader(caseFolder + "small_kit.lib", {"inv_1", "dfxtp_1"});
  ASSERT_EQ(header.cells.size(), 2u);

  const liberty::Grid& own = header.gridFor("inv_1", "Y", "A", "cell_rise");
  EXPECT_EQ(own.index1, (std::vector<double>{0.01, 0.5}));
  EXPECT_EQ(own.index2, (std::vector<double>{0.0005, 0.005, 0.05}));
  const liberty::Grid& fromTemplate = header.gridFor("inv_1", "Y", "A", "rise_transition");
  EXPECT_EQ(fromTemplate.index1, (std::vector<double>{0.02, 0.4}));
  EXPECT_EQ(fromTemplate.index2, (std::vector<double>{0.001, 0.01, 0.1}));
  const liberty::Grid& scalar = header.gridFor("inv_1", "Y", "A", "cell_fall");
  EXPECT_EQ(scalar.templateName, "scalar");
  EXPECT_TRUE(scalar.index1.empty());

  const liberty::CellGrids& inverter = header.cell("header_case__inv_1");
  ASSERT_EQ(inverter.power.size(), 1u);
  EXPECT_EQ(inverter.power[0].relatedPin, "A");
  EXPECT_EQ(inverter.power[0].tables.at(0).table, "rise_power");
  EXPECT_EQ(inverter.power[0].tables.at(0).grid.index1, (std::vector<double>{0.03, 0.6}));
  EXPECT_EQ(inverter.timing.at(0).timingSense, "negative_unate");

  EXPECT_THROW(header.gridFor("dfxtp_1", "D", "CLK", "rise_constraint"), Error);
  EXPECT_EQ(header.gridFor("dfxtp_1", "D", "CLK", "rise_constraint", "setup_rising").index1.back(), 0.5);
  EXPECT_EQ(header.gridFor("dfxtp_1", "D", "CLK", "rise_constraint", "hold_rising").index1.back(), 1.5);
  EXPECT_EQ(header.defaultGrid("dfxtp_1").index2.back(), 0.05);

  liberty::HeaderInfo bare = header;
  bare.cells[1].timing.clear();
  EXPECT_THROW(bare.defaultGrid("dfxtp_1"), Error);
}

TEST(KitHeader, RejectsGarbledHeader) {
  std::cout << "reading garbled headers\n";
  expectRejected(caseFolder + "garbled_semicolon.lib", {"inv_1"});
  expectRejected(caseFolder + "garbled_braces.lib", {"inv_1"});
}

TEST(KitHeader, RejectsTruncatedHeader) {
  std::cout << "reading a truncated header\n";
  expectRejected(caseFolder + "truncated.lib", {"inv_1"});
  expectRejected(caseFolder + "truncated.lib", {});
}

TEST(KitHeader, RejectsMissingThresholdOrUnit) {
  std::cout << "reading a header with one threshold missing\n";
  expectRejected(caseFolder + "missing_threshold.lib", {"inv_1"});

  const std::string text = readFile(caseFolder + "small_kit.lib");
  ScratchFolder scratch;
  const std::vector<std::string> required = {
      "  delay_model : table_lookup;\n",          "  time_unit : \"1ns\";\n",
      "  voltage_unit : \"1V\";\n",               "  current_unit : \"1mA\";\n",
      "  pulling_resistance_unit : \"1kohm\";\n",  "  leakage_power_unit : \"1nW\";\n",
      "  capacitive_load_unit (1, pf);\n",         "  input_threshold_pct_rise : 50;\n",
      "  input_threshold_pct_fall : 50;\n",        "  output_threshold_pct_rise : 50;\n",
      "  output_threshold_pct_fall : 50;\n",       "  slew_lower_threshold_pct_rise : 20;\n",
      "  slew_lower_threshold_pct_fall : 20;\n",   "  slew_upper_threshold_pct_rise : 80;\n",
      "  slew_upper_threshold_pct_fall : 80;\n",   "  slew_derate_from_library : 1;\n",
      "  nom_process : 1;\n",                      "  nom_voltage : 1.8;\n",
      "  nom_temperature : 25;\n",                 "  default_operating_conditions : \"tt_case\";\n",
      "    tree_type : balanced_tree;\n",          "    direction : output;\n",
      "        related_pin : \"A\";\n"};
  for (const std::string& line : required) {
    std::cout << "  without" << line.substr(line.find_first_not_of(' ') - 1);
    expectRejected(scratch.write("variant.lib", replaceOnce(text, line, "")), {"inv_1"});
  }
  expectRejected(scratch.write("variant.lib", replaceOnce(replaceOnce(text, "  voltage_map (\"VPWR\", 1.8);\n", ""),
                                                          "  voltage_map (\"VGND\", 0);\n", "")),
                 {"inv_1"});
}

TEST(KitHeader, RejectsValuesPastLimits) {
  std::cout << "reading thresholds and units at and just past their limits\n";
  const std::string text = readFile(caseFolder + "small_kit.lib");
  ScratchFolder scratch;
  auto variant = [&](const std::string& from, const std::string& to) {
    return scratch.write("variant.lib", replaceOnce(text, from, to));
  };

  EXPECT_NO_THROW(liberty::readKitHeader(variant("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100"), {}));
  expectRejected(variant("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100.001"), {});
  EXPECT_NO_THROW(liberty::readKitHeader(variant("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 0"), {}));
  expectRejected(variant("output_threshold_pct_fall : 50", "output_threshold_pct_fall : -0.001"), {});

  EXPECT_NO_THROW(
      liberty::readKitHeader(variant("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 79.999"), {}));
  expectRejected(variant("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 80"), {});
  EXPECT_NO_THROW(
      liberty::readKitHeader(variant("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 20.001"), {}));
  expectRejected(variant("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 20"), {});

  expectRejected(variant("slew_derate_from_library : 1", "slew_derate_from_library : 0"), {});
  expectRejected(variant("time_unit : \"1ns\"", "time_unit : \"1nV\""), {});
  expectRejected(variant("time_unit : \"1ns\"", "time_unit : \"ns\""), {});
  expectRejected(variant("pulling_resistance_unit : \"1kohm\"", "pulling_resistance_unit : \"1xohm\""), {});
  expectRejected(variant("capacitive_load_unit (1, pf)", "capacitive_load_unit (1)"), {});
  expectRejected(variant("nom_voltage : 1.8", "nom_voltage : 1.8V"), {});
  expectRejected(variant("index_1 (\"0.01, 0.5\");", "index_1 (\"0.5, 0.01\");"), {"inv_1"});
  expectRejected(variant("index_1 (\"0.01, 0.5\");", "index_1 (\"0.01, zero\");"), {"inv_1"});
  expectRejected(variant("cell_rise (del_2_3)", "cell_rise (del_9_9)"), {"inv_1"});
  expectRejected(variant("values (\"0, 0.00625, 0.0125\", \\", "values (\"0, 0.00625\", \\"), {});
}

TEST(KitHeader, RejectsDuplicatedAttribute) {
  const std::string text = readFile(caseFolder + "small_kit.lib");
  ScratchFolder scratch;
  const std::string line = "  slew_upper_threshold_pct_rise : 80;\n";
  for (const char* second : {"70", "80"}) {
    std::cout << "reading slew_upper_threshold_pct_rise as 80 and again as " << second << "\n";
    const std::string twice = replaceOnce(text, line, line + "  slew_upper_threshold_pct_rise : " + second + ";\n");
    const std::string message = rejection(scratch.write("variant.lib", twice), {"inv_1"});
    EXPECT_NE(message.find("second 'slew_upper_threshold_pct_rise'"), std::string::npos) << message;
  }

  struct Case {
    const char* name;
    std::string from, to;
  };
  const std::vector<Case> cases = {
      {"time_unit", "  time_unit : \"1ns\";\n", "  time_unit : \"1ns\";\n  time_unit : \"1ps\";\n"},
      {"capacitive_load_unit", "  capacitive_load_unit (1, pf);\n",
       "  capacitive_load_unit (1, pf);\n  capacitive_load_unit (1, ff);\n"},
      {"tree_type", "    tree_type : balanced_tree;\n",
       "    tree_type : balanced_tree;\n    tree_type : worst_case_tree;\n"},
      {"operating_conditions", "  voltage_map (\"VPWR\", 1.8);\n",
       "  operating_conditions (\"tt_case\") {\n    process : 1;\n    voltage : 1.6;\n    temperature : 25;\n"
       "    tree_type : balanced_tree;\n  }\n  voltage_map (\"VPWR\", 1.8);\n"},
      {"related_pin", "        related_pin : \"A\";\n", "        related_pin : \"A\";\n        related_pin : \"B\";\n"},
      {"index_1", "index_1 (\"0.01, 0.5\");", "index_1 (\"0.01, 0.5\");\n          index_1 (\"0.02, 0.5\");"},
      {"cell_fall", "        cell_fall (scalar) {\n", "        cell_fall (del_2_3) {\n        }\n        cell_fall (scalar) {\n"},
  };
  for (const Case& entry : cases) {
    std::cout << "reading " << entry.name << " given twice\n";
    const std::string message = rejection(scratch.write("variant.lib", replaceOnce(text, entry.from, entry.to)), {"inv_1"});
    EXPECT_NE(message.find(entry.name), std::string::npos) << message;
    EXPECT_NE(message.find("second"), std::string::npos) << message;
  }
}

TEST(KitHeader, FailedReadWritesNoJson) {
  ScratchFolder scratch;
  const std::filesystem::path out = scratch.path() / "header.json";
  const std::string text = readFile(caseFolder + "small_kit.lib");
  const std::filesystem::path duplicated = scratch.write(
      "duplicated.lib", replaceOnce(text, "  nom_voltage : 1.8;\n", "  nom_voltage : 1.8;\n  nom_voltage : 1.6;\n"));
  const std::vector<std::filesystem::path> bad = {
      caseFolder + "no_such_kit.lib",     caseFolder + "garbled_semicolon.lib", caseFolder + "garbled_braces.lib",
      caseFolder + "truncated.lib",       caseFolder + "missing_threshold.lib", duplicated};
  for (const std::filesystem::path& path : bad) {
    std::cout << "writing the header JSON of " << path.filename().string() << "\n";
    try {
      liberty::writeKitHeader(path, {"inv_1"}, out);
      ADD_FAILURE() << "no error for " << path;
    } catch (const Error& error) {
      std::cout << "  rejected: " << error.what() << "\n";
    }
    EXPECT_FALSE(std::filesystem::exists(out)) << path;
  }

  // Check that nothing else was left in the folder, then that a good header is written
  size_t files = 0;
  for (const auto& entry : std::filesystem::directory_iterator(scratch.path())) {
    EXPECT_EQ(entry.path(), duplicated);
    ++files;
  }
  EXPECT_EQ(files, 1u);
  std::cout << "writing the header JSON of small_kit.lib\n";
  liberty::writeKitHeader(caseFolder + "small_kit.lib", {"inv_1"}, out);
  const liberty::HeaderInfo back = liberty::headerFromJson(json::parse(readFile(out.string())));
  EXPECT_EQ(back.cell("inv_1").libertyName, "header_case__inv_1");
}

TEST(KitHeader, RejectsAbsentCell) {
  std::cout << "requesting a cell that the library lacks\n";
  expectRejected(caseFolder + "small_kit.lib", {"inv_1", "nand2_1"});
  expectRejected(liberty::kitLiberty("sky130hd", "tt"), {"a221oi_1", "a221oi_9"});
}

TEST(KitHeader, MapsKitsAndCorners) {
  std::cout << "mapping kits and corners to Liberty files\n";
  const std::filesystem::path tt = liberty::kitLiberty("sky130hd", "tt");
  EXPECT_EQ(tt.filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(liberty::kitLiberty("sky130hd", "ss").filename(), "sky130_fd_sc_hd__ss_n40C_1v44.lib");
  EXPECT_EQ(liberty::kitLiberty("sky130hd", "ff").filename(), "sky130_fd_sc_hd__ff_100C_1v95.lib");
  EXPECT_EQ(liberty::kitLiberty("sky130hdll", "ss").filename(), "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz");
  EXPECT_EQ(liberty::kitLiberty("sky130hdll", "ff").filename(), "sky130_fd_sc_hdll__ff_100C_1v95.lib.gz");
  EXPECT_THROW(liberty::kitLiberty("nokit", "tt"), Error);
  EXPECT_THROW(liberty::kitLiberty("sky130hd", "typical"), Error);

  const char* rootValue = std::getenv("PDK_ROOT");
  ASSERT_NE(rootValue, nullptr) << "PDK_ROOT is not set";
  const std::string root = rootValue;
  unsetenv("PDK_ROOT");
  EXPECT_THROW(liberty::kitLiberty("sky130hd", "tt"), Error);
  setenv("PDK_ROOT", (caseFolder + "no_such_pdk").c_str(), 1);
  EXPECT_THROW(liberty::kitLiberty("sky130hd", "tt"), Error);
  setenv("PDK_ROOT", root.c_str(), 1);
}

TEST(HeaderJson, RoundTripKeepsEveryValue) {
  std::cout << "writing the header to JSON text and reading it back\n";
  liberty::HeaderInfo header = liberty::readKitHeader(caseFolder + "small_kit.lib", {"inv_1", "dfxtp_1"});
  header.nomVoltage = 0.1 + 0.2;
  header.cells[0].timing[0].tables[0].grid.index1[1] = 1.0 / 3.0;

  const json::value first = liberty::toJson(header);
  const std::string text = json::serialize(first);
  const liberty::HeaderInfo back = liberty::headerFromJson(json::parse(text));
  EXPECT_EQ(liberty::toJson(back), first);
  EXPECT_EQ(back.nomVoltage, 0.1 + 0.2);
  EXPECT_EQ(back.cells[0].timing[0].tables[0].grid.index1[1], 1.0 / 3.0);
  EXPECT_EQ(back.gridFor("inv_1", "Y", "A", "rise_transition"), header.gridFor("inv_1", "Y", "A", "rise_transition"));
  expectSameLibraryLevel(back, header);
}

TEST(HeaderJson, MissingKeyThrows) {
  const liberty::HeaderInfo header = liberty::readKitHeader(caseFolder + "small_kit.lib", {"inv_1"});
  const json::object full = liberty::toJson(header).as_object();
  std::cout << "removing each of " << full.size() << " top-level keys in turn\n";
  for (const auto& entry : full) {
    json::object partial = full;
    partial.erase(entry.key());
    EXPECT_THROW(liberty::headerFromJson(partial), Error) << entry.key();
  }

  std::cout << "removing nested keys\n";
  std::vector<std::function<void(json::object&)>> edits = {
      [](json::object& root) { root["time_unit"].as_object().erase("unit"); },
      [](json::object& root) { root["operating_conditions"].as_object().erase("tree_type"); },
      [](json::object& root) { root["voltage_map"].as_array()[0].as_object().erase("voltage"); },
      [](json::object& root) { root["normalized_driver_waveform"].as_object().erase("values"); },
      [](json::object& root) { root["cells"].as_array()[0].as_object().erase("pins"); },
      [](json::object& root) {
        root["cells"].as_array()[0].as_object()["timing"].as_array()[0].as_object().erase("related_pin");
      },
      [](json::object& root) {
        json::object& arc = root["cells"].as_array()[0].as_object()["timing"].as_array()[0].as_object();
        arc["tables"].as_array()[0].as_object().erase("index_2");
      },
      [](json::object& root) { root["nom_voltage"] = "1.8"; },
  };
  for (const auto& edit : edits) {
    json::object partial = full;
    edit(partial);
    EXPECT_THROW(liberty::headerFromJson(partial), Error);
  }
}

TEST(LibraryHeaderWriter, ParsesBackWithSameValues) {
  ScratchFolder scratch;
  for (bool swapped : {false, true}) {
    std::cout << "writing a hand-made header" << (swapped ? " with rise and fall swapped" : "")
              << " and reading it back\n";
    const liberty::HeaderInfo written = handMadeHeader(swapped);
    const std::string text = liberty::writeLibraryHeader(written, "vorcc_case") + "}\n";

    const liberty::Group library = liberty::parse(text, "written.lib");
    EXPECT_EQ(library.name(), "vorcc_case");
    EXPECT_EQ(library.requireNumber("input_threshold_pct_rise"), written.inputThresholdRise);
    EXPECT_EQ(library.requireNumber("input_threshold_pct_fall"), written.inputThresholdFall);
    EXPECT_EQ(library.requireNumber("slew_lower_threshold_pct_rise"), written.slewLowerRise);
    EXPECT_EQ(library.requireNumber("slew_upper_threshold_pct_fall"), written.slewUpperFall);
    EXPECT_EQ(library.requireSimple("time_unit"), "100ps");
    EXPECT_EQ(library.requireComplex("capacitive_load_unit").values, (std::vector<std::string>{"1", "ff"}));

    const liberty::HeaderInfo read = liberty::readKitHeader(scratch.write("written.lib", text), {});
    EXPECT_EQ(read.libraryName, "vorcc_case");
    liberty::HeaderInfo withVdd = written;
    withVdd.voltageMaps.push_back({"VDD", written.operatingConditions.voltage});
    expectSameLibraryLevel(read, withVdd);
  }
}

TEST(LibraryHeaderWriter, WritesTemplatesAndFullDigits) {
  std::cout << "checking the templates and number digits of a written header\n";
  liberty::HeaderInfo header = handMadeHeader(false);
  header.nomVoltage = 1.234567891;
  header.driverWaveform.index1[1] = 0.0230506;
  const std::string text = liberty::writeLibraryHeader(header, "vorcc_case");
  EXPECT_EQ(text.find("cell"), std::string::npos);
  const liberty::Group library = liberty::parse(text + "}\n", "written.lib");
  EXPECT_EQ(library.requireNumber("nom_voltage"), 1.234567891);
  EXPECT_EQ(library.requireSimple("default_operating_conditions"), "case_op");
  EXPECT_EQ(library.children("normalized_driver_waveform").at(0)->requireComplex("index_1").values.at(0),
            "0.02, 0.0230506, 1.2");

  struct Expected {
    const char* type;
    const char* name;
    std::vector<std::string> variables;
    size_t indexes;
  };
  const std::vector<Expected> templates = {
      {"lu_table_template", "vorcc_delay", {"input_net_transition", "total_output_net_capacitance"}, 2},
      {"power_lut_template", "vorcc_power", {"input_transition_time", "total_output_net_capacitance"}, 2},
      {"power_lut_template", "vorcc_power_input", {"input_transition_time"}, 1},
      {"lu_table_template", "vorcc_constraint", {"related_pin_transition", "constrained_pin_transition"}, 2},
      {"lu_table_template", "vorcc_pulse", {"related_pin_transition"}, 1},
      {"lu_table_template", "vorcc_receiver_cap", {"input_net_transition"}, 1},
      {"output_current_template",
       "vorcc_output_current",
       {"input_net_transition", "total_output_net_capacitance", "time"},
       0},
      {"lu_table_template", "waveform_template", {"input_net_transition", "normalized_voltage"}, 2},
  };
  for (const Expected& expected : templates) {
    const liberty::Group& group = library.requireChild(expected.type, expected.name);
    for (size_t i = 0; i < expected.variables.size(); ++i)
      EXPECT_EQ(group.requireSimple("variable_" + std::to_string(i + 1)), expected.variables[i]) << expected.name;
    EXPECT_EQ(group.findSimple("variable_" + std::to_string(expected.variables.size() + 1)), nullptr);
    EXPECT_EQ(group.complex.size(), expected.indexes) << expected.name;
  }

  header.driverWaveform = {};
  const std::string plain = liberty::writeLibraryHeader(header, "vorcc_case");
  EXPECT_EQ(plain.find("normalized_driver_waveform"), std::string::npos);
  EXPECT_EQ(plain.find("waveform_template"), std::string::npos);
}

TEST(LibraryHeaderWriter, AddsOneVddAtTheSupply) {
  std::vector<liberty::HeaderInfo> headers;
  for (const char* corner : {"tt", "ss"}) headers.push_back(liberty::readKitHeader(liberty::kitLiberty("sky130hd", corner), {}));
  headers.push_back(handMadeHeader(false));
  for (const liberty::HeaderInfo& header : headers) {
    const double supply = header.operatingConditions.voltage;
    std::cout << "writing the header of " << header.libraryName << ", supply " << supply << " V\n";
    const std::string text = liberty::writeLibraryHeader(header, "vorcc_case");
    const liberty::Group library = liberty::parse(text + "}\n", "written.lib");
    const std::vector<const liberty::ComplexAttribute*> vdd = vddMaps(library);
    ASSERT_EQ(vdd.size(), 1u);
    ASSERT_EQ(vdd[0]->values.size(), 2u);
    EXPECT_EQ(liberty::parseNumber(vdd[0]->values[1]), supply);
    EXPECT_EQ(library.complexAll("voltage_map").size(), header.voltageMaps.size() + 1);

    // Check the reason sits on the line above
    const size_t at = text.find("  voltage_map (\"VDD\"");
    ASSERT_NE(at, std::string::npos);
    const size_t above = text.rfind('\n', at - 2);
    const std::string comment = text.substr(above + 1, at - above - 1);
    std::cout << comment;
    EXPECT_EQ(comment.rfind("  /* ", 0), 0u) << comment;
    EXPECT_NE(comment.find("ccs_ceff"), std::string::npos) << comment;
    EXPECT_NE(comment.find("prima"), std::string::npos) << comment;
  }
  EXPECT_EQ(headers[1].operatingConditions.voltage, 1.44);

  std::cout << "writing a header whose kit already maps VDD\n";
  liberty::HeaderInfo own = handMadeHeader(false);
  own.voltageMaps.push_back({"VDD", own.operatingConditions.voltage});
  const liberty::Group library = liberty::parse(liberty::writeLibraryHeader(own, "vorcc_case") + "}\n", "written.lib");
  EXPECT_EQ(vddMaps(library).size(), 1u);
  own.voltageMaps.back().voltage = 1.8;
  EXPECT_THROW(liberty::writeLibraryHeader(own, "vorcc_case"), Error);
}

TEST(LibraryHeaderWriter, WritesOneTemplatePerTableSize) {
  std::cout << "naming and writing sized templates\n";
  EXPECT_EQ(liberty::sizedTemplate("vorcc_delay", 9, 7), "vorcc_delay_9x7");
  EXPECT_EQ(liberty::sizedTemplate("vorcc_receiver_cap", 13), "vorcc_receiver_cap_13");
  EXPECT_THROW(liberty::sizedTemplate("vorcc_delay", 0, 7), Error);

  // Collect each name once, in order, from more than one cell text
  const std::vector<std::string> names = liberty::sizedTemplates(
      {"cell_rise (\"vorcc_delay_9x7\") {\nrise_power (\"vorcc_power_7x9\") {\n",
       "cell_fall (\"vorcc_delay_9x7\") {\nreceiver_capacitance1_rise (\"vorcc_receiver_cap_9\") {\n"
       "vector (\"vorcc_output_current\") {\ncell_rise (\"vorcc_delay_7x9\") {\n"});
  EXPECT_EQ(names, (std::vector<std::string>{"vorcc_delay_7x9", "vorcc_delay_9x7", "vorcc_power_7x9",
                                             "vorcc_receiver_cap_9"}));

  // Each template has the variables of its kind and its own index sizes
  const liberty::Group library =
      liberty::parse(liberty::writeLibraryHeader(handMadeHeader(false), "vorcc_case", names) + "}\n", "written.lib");
  const liberty::Group& delay = library.requireChild("lu_table_template", "vorcc_delay_7x9");
  EXPECT_EQ(delay.requireSimple("variable_1"), "input_net_transition");
  EXPECT_EQ(delay.requireSimple("variable_2"), "total_output_net_capacitance");
  EXPECT_EQ(delay.requireComplex("index_1").values.at(0), "1, 2, 3, 4, 5, 6, 7");
  EXPECT_EQ(delay.requireComplex("index_2").values.at(0), "1, 2, 3, 4, 5, 6, 7, 8, 9");
  const liberty::Group& power = library.requireChild("power_lut_template", "vorcc_power_7x9");
  EXPECT_EQ(power.requireSimple("variable_1"), "input_transition_time");
  const liberty::Group& receiver = library.requireChild("lu_table_template", "vorcc_receiver_cap_9");
  EXPECT_EQ(receiver.findSimple("variable_2"), nullptr);
  EXPECT_EQ(receiver.findComplex("index_2"), nullptr);
  EXPECT_EQ(receiver.requireComplex("index_1").values.at(0), "1, 2, 3, 4, 5, 6, 7, 8, 9");

  // Names of no kind, without sizes or with the wrong dimensions fail
  for (const char* wrong : {"vorcc_skew_3x3", "vorcc_delay", "vorcc_delay_9", "vorcc_receiver_cap_9x7",
                            "vorcc_delay_0x7", "vorcc_delay_9x"}) {
    std::cout << "  " << wrong << "\n";
    EXPECT_THROW(liberty::writeSizedTemplates({wrong}), Error) << wrong;
  }
}

// Library composition: cell files that are libraries of one cell, and the merged library

TEST(LibraryComposition, CellGroupsKeepTheCommentAboveAndSkipBracesInStringsAndComments) {
  const std::string text =
      "/* a file comment */\n"
      "library (\"case\") {\n"
      "  time_unit : \"1ns\";\n"
      "  /* generated by a run */\n"
      "  cell (\"a\") {\n"
      "    pin (\"Y\") {\n"
      "      function : \"{not a group\";\n"
      "      /* } not a group either */\n"
      "    }\n"
      "  }\n"
      "  // } a line comment\n"
      "  cell (\"b\") {\n"
      "    area : 1;\n"
      "  }\n"
      "}\n";
  auto groups = liberty::cellGroups(text, "case.lib");
  ASSERT_EQ(groups.size(), 2u);
  std::cout << "cell groups: first starts '" << groups[0].substr(0, 26) << "', second '" << groups[1].substr(0, 12)
            << "'\n";
  EXPECT_EQ(groups[0].rfind("  /* generated by a run */\n  cell (\"a\") {\n", 0), 0u);
  EXPECT_EQ(groups[0].substr(groups[0].size() - 4), "  }\n");
  EXPECT_NE(groups[0].find("{not a group"), std::string::npos);
  EXPECT_EQ(groups[1], "  cell (\"b\") {\n    area : 1;\n  }\n");
}

TEST(LibraryComposition, CellGroupsRefuseWhatIsNotOneClosedLibraryWithACell) {
  const std::string cell = "  cell (\"a\") {\n    area : 1;\n  }\n";
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"a bare cell group", cell},
      {"an unclosed library", "library (\"case\") {\n" + cell},
      {"a library without a cell", "library (\"case\") {\n  time_unit : \"1ns\";\n}\n"},
      {"two libraries", "library (\"a\") {\n" + cell + "}\nlibrary (\"b\") {\n" + cell + "}\n"},
      {"an unclosed comment", "library (\"case\") {\n" + cell + "/* }\n"},
      {"an unclosed string", "library (\"case\") {\n  cell (\"a) {\n  }\n}\n"},
      {"a stray closing brace", "library (\"case\") {\n" + cell + "}\n}\n"},
      {"an empty file", ""}};
  for (const auto& [what, text] : bad) {
    std::string error = vorcc::testing::errorOf([&] { liberty::cellGroups(text, "case.lib"); });
    std::cout << "cell groups: " << what << ": " << error << "\n";
    EXPECT_NE(error.find("case.lib"), std::string::npos) << what;
  }
}

TEST(LibraryComposition, CellLibraryAndMergedLibraryParse) {
  const liberty::HeaderInfo header = handMadeHeader(false);
  const std::string a = "  cell (\"a\") {\n    pin (\"Y\") {\n      direction : output;\n      timing () {\n"
                        "        cell_rise (\"vorcc_delay_2x3\") {\n          index_1 (\"0.1, 0.2\");\n"
                        "          index_2 (\"0.01, 0.02, 0.03\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n"
                        "        }\n      }\n    }\n  }\n";
  const std::string b = "  cell (\"b\") {\n    area : 2;\n    pin (\"A\") {\n      direction : input;\n"
                        "      internal_power () {\n        rise_power (\"vorcc_power_input_4\") {\n"
                        "          index_1 (\"0.1, 0.2, 0.3, 0.4\");\n          values (\"1, 2, 3, 4\");\n"
                        "        }\n      }\n    }\n  }\n";
  const std::string fileA = liberty::writeCellLibrary(header, "a", a);
  const std::string fileB = "/* a published run */\n" + liberty::writeCellLibrary(header, "b", b);
  const liberty::Group one = liberty::parse(fileA, "a.lib");
  std::cout << "cell library: " << one.name() << ", " << one.children("cell").size() << " cell\n";
  EXPECT_EQ(fileA.rfind("/* generated by vorcc characterise from hand made,", 0), 0u);
  EXPECT_EQ(one.name(), "a__" + header.defaultOperatingConditions);
  EXPECT_EQ(one.children("cell").size(), 1u);
  EXPECT_NE(one.findChild("lu_table_template", "vorcc_delay_2x3"), nullptr);
  EXPECT_EQ(one.findChild("power_lut_template", "vorcc_power_input_4"), nullptr);

  // The merged library holds both cells once, and the templates of both
  const std::string merged = liberty::writeMergedLibrary(header, "both", {{"a.lib", fileA}, {"b.lib", fileB}});
  const liberty::Group both = liberty::parse(merged, "both.lib");
  std::cout << "merged library: " << both.name() << ", " << both.children("cell").size() << " cells\n";
  EXPECT_EQ(both.name(), "both");
  ASSERT_EQ(both.children("cell").size(), 2u);
  EXPECT_EQ(both.children("cell")[0]->name(), "a");
  EXPECT_EQ(both.children("cell")[1]->name(), "b");
  EXPECT_NE(both.findChild("lu_table_template", "vorcc_delay_2x3"), nullptr);
  EXPECT_NE(both.findChild("power_lut_template", "vorcc_power_input_4"), nullptr);
  EXPECT_EQ(merged.find("a published run"), std::string::npos);
  EXPECT_THROW(liberty::writeMergedLibrary(header, "both", {{"a.lib", a}}), Error);
}
