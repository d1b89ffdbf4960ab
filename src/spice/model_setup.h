// Resolved device model setup
#pragma once
#include <filesystem>
#include <string>
#include <vector>

namespace vorcc::spice {

struct ModelSetup {
  std::string corner = "tt";
  std::string process = "tt";
  std::string res = "nom";
  std::string cap = "nom";
  double temperature = 25.0;
  double vdd = 1.8;
  std::filesystem::path combined;  // libs.tech/combined of the kit

  static ModelSetup forCorner(const std::string& corner);

  std::vector<std::filesystem::path> modelFiles() const;
  std::string headerText(const std::filesystem::path& decks) const;
  // Corner, temperature, supply and model file contents; not the header's text
  std::string key() const;
};

}
