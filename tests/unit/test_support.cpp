// Shared test helpers
#include "test_support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>

#include "common/error.h"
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

}
