#pragma once

#include <string>

#include "graph.h"

namespace anstick {

// a hand-written instance: graphs, arcs and dual pairs, with its stated optimum
struct InstanceFile {
    Instance instance;
    bool has_optimum = false;
    Coord optimum = 0;
    bool optimum_infeasible = false;
};

InstanceFile read_instance(const std::string& path);

}  // namespace anstick
