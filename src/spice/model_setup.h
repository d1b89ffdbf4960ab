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

  // Model files of the kit's special devices that a netlist instantiates,
  // which the combined set does not hold (special_nfet_01v8 of sdfrtp_1)
  std::vector<std::filesystem::path> deviceFiles(const std::string& netlistText) const;

  // Names and content hashes of files, for a cache key
  static std::string filesKey(const std::vector<std::filesystem::path>& files);
  std::string headerText(const std::filesystem::path& decks) const;
  // Corner, temperature, supply and model file contents; not the header's text
  std::string key() const;
};

}
