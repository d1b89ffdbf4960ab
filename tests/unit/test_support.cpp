// Shared test helpers
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <iostream>

#include "common/error.h"
#include "liberty/header.h"
#include "spice/hash.h"

namespace fs = std::filesystem;

namespace vorcc::testing {

static fs::path kitRoot() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  return fs::path(root) / "sky130A";
}

fs::path kitSchematic() { return kitRoot() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }
fs::path kitLef() { return kitRoot() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"; }

std::string missingTools() {
  if (std::system("command -v ngspice > /dev/null 2>&1") != 0) return "ngspice is not on PATH";
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "PDK_ROOT is not set";
  fs::path kit = fs::path(root) / "sky130A";
  if (!fs::is_directory(kit / "libs.tech/combined/continuous")) return "no sky130A combined models under " + kit.string();
  if (!fs::exists(kitSchematic())) return "no sky130_fd_sc_hd SPICE netlists under " + kit.string();
  if (!fs::exists(kitLef())) return "no sky130_fd_sc_hd LEF under " + kit.string();
  return "";
}

fs::path freshRunFolder() {
  const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
  fs::path folder = fs::path(VORCC_SOURCE_DIR) / "build/test-runs" /
                    (std::string(test->test_suite_name()) + "." + test->name());
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::cout << "run folder " << folder.string() << "\n";
  return folder;
}

std::string errorOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

std::string kitSubckt(const std::string& name) {
  std::string text = spice::readText(kitSchematic());
  size_t start = text.find(".subckt " + name + " ");
  if (start == std::string::npos) throw Error("the kit has no .subckt " + name);
  size_t end = text.find(".ends", start);
  if (end == std::string::npos) throw Error(".subckt " + name + " has no .ends");
  return text.substr(start, end + 5 - start) + "\n";
}

liberty::Table2 smallDelayTable() {
  liberty::Table2 delay;
  delay.index1 = {0.01, 0.5};
  delay.index2 = {0.0005, 0.05};
  delay.values = {{0.02, 0.2}, {0.1, 0.3}};
  return delay;
}

liberty::CcsTable vectorsOn(const liberty::Table2& table) {
  liberty::CurrentVector vector;
  vector.referenceTime = 0.1;
  vector.time = {0.1, 0.2};
  vector.current = {0.0, 0.1};
  liberty::CcsTable vectors;
  for (double slew : table.index1)
    for (double load : table.index2) {
      vector.slew = slew;
      vector.load = load;
      vectors.vectors.push_back(vector);
    }
  return vectors;
}

int lineOf(const std::string& text, const std::string& anchor) {
  size_t at = text.find(anchor);
  EXPECT_NE(at, std::string::npos) << anchor;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + std::min(at, text.size()), '\n'));
}

std::string smallLibrary(const std::string& name, const std::string& cells) {
  return "library (\"" + name + "\") {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
         "  current_unit : \"1mA\";\n  capacitive_load_unit (1, pf);\n"
         "  lu_table_template (vorcc_delay) {\n    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n  }\n"
         "  power_lut_template (vorcc_power) {\n    variable_1 : input_transition_time;\n"
         "    variable_2 : total_output_net_capacitance;\n  }\n"
         "  output_current_template (vorcc_output_current) {\n    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n    variable_3 : time;\n  }\n" + liberty::writeDefines() +
         liberty::writeSizedTemplates(liberty::sizedTemplates({cells})) + cells + "}\n";
}

characterise::Settings smallSettings(const std::filesystem::path& cells, const std::filesystem::path& folder,
                                     characterise::Grid grid) {
  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner("tt");
  settings.decks = std::filesystem::path(VORCC_SOURCE_DIR) / "decks";
  settings.cells = cells;
  settings.netlists = folder / "netlists";
  settings.lef = kitLef();
  settings.runs = folder / "runs";
  settings.cache = folder / "cache";
  settings.jobs = 2;
  settings.refine = false;
  settings.grid = [grid](const std::string&, const std::string&, const std::string&) { return grid; };
  return settings;
}

}
