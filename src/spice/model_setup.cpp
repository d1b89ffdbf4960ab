// Resolved device model setup
#include "spice/model_setup.h"

#include <cctype>
#include <cstdlib>

#include "common/error.h"
#include "spice/hash.h"
#include "spice/template.h"

namespace vorcc::spice {

ModelSetup ModelSetup::forCorner(const std::string& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  ModelSetup setup;
  setup.combined = std::filesystem::path(root) / "sky130A/libs.tech/combined";
  if (!std::filesystem::is_directory(setup.combined))
    throw Error("no combined models in " + setup.combined.string());
  setup.corner = corner;
  if (corner == "tt") {
    setup.process = "tt"; setup.temperature = 25; setup.vdd = 1.8;
  } else if (corner == "ss") {
    setup.process = "ss"; setup.temperature = -40; setup.vdd = 1.44;
  } else if (corner == "ff") {
    setup.process = "ff"; setup.temperature = 100; setup.vdd = 1.95;
  } else {
    throw Error("unknown corner " + corner);
  }
  return setup;
}

std::vector<std::filesystem::path> ModelSetup::modelFiles() const {
  auto continuous = combined / "continuous";
  return {continuous / ("parameters_fet_" + process + ".spice"),
          continuous / ("parameters_res_" + res + ".spice"),
          continuous / ("parameters_cap_" + cap + ".spice"),
          continuous / "models_global.spice",
          continuous / "models_fet.spice"};
}

std::vector<std::filesystem::path> ModelSetup::deviceFiles(const std::string& netlistText) const {
  static const char* const special[] = {"sky130_fd_pr__special_nfet_01v8"};
  auto folder = combined.parent_path().parent_path() / "libs.ref/sky130_fd_pr/spice";
  std::vector<std::filesystem::path> files;
  for (const char* device : special) {
    // Match the device name as a whole word, since longer names share its start
    std::string name = device;
    bool used = false;
    for (size_t at = netlistText.find(name); at != std::string::npos && !used; at = netlistText.find(name, at + 1)) {
      size_t end = at + name.size();
      used = (at == 0 || std::isspace(static_cast<unsigned char>(netlistText[at - 1]))) &&
             (end == netlistText.size() || std::isspace(static_cast<unsigned char>(netlistText[end])));
    }
    if (!used) continue;
    for (const auto& file : {folder / (name + "__mismatch.corner.spice"), folder / (name + "__" + process + ".pm3.spice")}) {
      if (!std::filesystem::is_regular_file(file)) throw Error("no model file " + file.string() + " for " + name);
      files.push_back(file);
    }
  }
  return files;
}

std::string ModelSetup::filesKey(const std::vector<std::filesystem::path>& files) {
  std::string key;
  for (const auto& file : files) key += " " + file.filename().string() + ":" + sha256File(file);
  return key;
}

std::string ModelSetup::headerText(const std::filesystem::path& decks) const {
  std::string includes;
  for (const auto& file : modelFiles()) includes += ".include " + file.string() + "\n";
  if (!includes.empty()) includes.pop_back();
  return render(readText(decks / "header.sp"),
                {{"process", process}, {"res", res}, {"cap", cap}, {"includes", includes},
                 {"temperature", spiceNumber(temperature)}});
}

std::string ModelSetup::key() const {
  std::string key = "corner=" + corner + " process=" + process + " res=" + res + " cap=" + cap +
                    " temp=" + spiceNumber(temperature) + " vdd=" + spiceNumber(vdd);
  return key + filesKey(modelFiles());
}

}
