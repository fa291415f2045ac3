#pragma once

#include <string>

#include "graph.h"
#include "mag.h"
#include "solve.h"

namespace anstick {

std::string json_string(const std::string& text);
using JsonFields = std::vector<std::pair<std::string, std::string>>;

// the instance, as CP-SAT and enumeration read it, and what the search found
std::string write_result_json(const std::string& name, const JsonFields& head, const Instance& instance,
                              const Search& search, long node_limit, const JsonFields& tail);

}  // namespace anstick
