// Tables from typed figures
#pragma once

#include "tables.hpp"

#include <map>
#include <string>

namespace model {

// Build a corner's tables from a few figures, with first-order edges, a crosstalk pulse
// with no DC, and linear delay, reference, trim and ZQ characteristics
CornerTables tables_from_figures(const std::map<std::string, double> &figures, const std::string &source);
CornerTables read_typed_figures(const std::string &path);

}  // namespace model
