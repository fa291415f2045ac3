#pragma once

#include <string>

#include "graph.h"
#include "mag.h"
#include "solve.h"

namespace anstick {

std::string json_string(const std::string& text);
std::string write_result_json(const Model& model, const Instance& instance, const Search& search,
                              const Placement& placement, long node_limit);

}  // namespace anstick
