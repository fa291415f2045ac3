#pragma once

#include <string>
#include <vector>

#include "model.h"

namespace anstick {

// one decision: d = 1 keeps the x arc, d = 0 the y arc
struct DualPair {
    Arc x;
    Arc y;
    int a = 0;
    int b = 0;
    std::string name;
};

struct Instance {
    std::string cell;
    std::vector<std::string> nodes[2];
    std::vector<Arc> arcs[2];
    std::vector<DualPair> duals;
    int pairs_considered = 0;
    int pairs_dropped = 0;  // held apart by the compartment walls already
    bool pitch_mode = true;
};

// the rule between two layers, or an empty name
std::pair<std::string, Coord> spacing_rule(const RuleTable& rules, Layer a, Layer b);

Instance build_instance(const Model& model);

}  // namespace anstick
