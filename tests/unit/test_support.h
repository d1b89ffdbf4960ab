// Shared test helpers
#pragma once
#include <filesystem>
#include <functional>
#include <string>

#include "characterise/characterise.h"
#include "liberty/reader.h"

namespace vorcc::testing {

// Names what keeps a real ngspice run on the kit from starting, or returns nothing
std::string missingTools();

// An empty run folder named after the running test
std::filesystem::path freshRunFolder();

// One .subckt cut out of the kit's schematic netlists
std::string kitSubckt(const std::string& name);

// The message of what the action throws, or an empty string
std::string errorOf(const std::function<void()>& action);

std::filesystem::path kitSchematic();
std::filesystem::path kitLef();

// A 2 by 2 delay table whose corners all differ, and a two-sample vector at each of its points
liberty::Table2 smallDelayTable();
liberty::CcsTable vectorsOn(const liberty::Table2& table);

// Settings for a small run on one grid, without refinement, with netlists in folder/netlists
characterise::Settings smallSettings(const std::filesystem::path& cells, const std::filesystem::path& folder,
                                     characterise::Grid grid);

// The line of a text on which anchor first stands, counted from 1
int lineOf(const std::string& text, const std::string& anchor);

// A library around cell groups, with the units and the templates that the writer names
std::string smallLibrary(const std::string& name, const std::string& cells);

}
