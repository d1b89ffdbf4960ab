// Resolved device model setup
#include "spice/model_setup.h"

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
  for (const auto& file : modelFiles()) key += " " + file.filename().string() + ":" + sha256File(file);
  return key;
}

}
