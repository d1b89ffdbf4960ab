// Cell Liberty writer
#pragma once
#include <string>

#include "characterise/characterise.h"

namespace vorcc::liberty {

struct HeaderInfo;

// One cell group, written with Liberty's own names and the library's units
// (ns, pF, pJ, nW)
std::string writeCell(const characterise::CellResult& cell, const HeaderInfo& header);

std::string numberList(const std::vector<double>& values);

}
