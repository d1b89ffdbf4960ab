// SPEF reader
#pragma once
#include <filesystem>
#include <string>
#include <vector>

#include "parasitics/network.h"

namespace vorcc::parasitics {

// Every *D_NET of the file, in file order. Throws vorcc::Error naming the
// file and line of the first problem, and returns nothing then.
std::vector<Network> readSpef(const std::filesystem::path& file);
std::vector<Network> readSpefText(const std::string& text, const std::string& sourceName);

// The one net of that name; throws when there is none
const Network& findNet(const std::vector<Network>& nets, const std::string& name);

}
