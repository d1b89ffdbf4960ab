// SHA-256 helpers
#pragma once
#include <filesystem>
#include <string>

namespace vorcc::spice {

std::string sha256(const std::string& data);
std::string sha256File(const std::filesystem::path& file);
std::string readText(const std::filesystem::path& file);
void writeText(const std::filesystem::path& file, const std::string& text);

}
