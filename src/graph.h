#pragma once

#include <string>
#include <vector>

#include "model.h"

namespace anstick {

// one decision between two objects: d = 1 keeps every x arc, d = 0 every y arc
struct DualPair {
    std::vector<Arc> x;
    std::vector<Arc> y;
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

// how a candidate pair is found to be held by the arcs kept before it
enum class HeldTest {
    Incremental,  // longest paths kept up to date from each kept arc
    BellmanFord,  // a fresh Bellman-Ford for every candidate, the reference
};

Instance build_instance(const Model& model, HeldTest test = HeldTest::Incremental);

}  // namespace anstick
