#pragma once

#include <string>
#include <vector>

#include "graph.h"

namespace anstick {

struct Paths {
    bool feasible = true;
    std::vector<Coord> position;  // longest path from the source
    std::vector<int> cycle;       // arc indices of a positive cycle
};

Paths longest_paths(int nodes, const std::vector<Arc>& arcs, int source);

enum class Between { Reached, Unreached, Cycle };
Between longest_between(int nodes, const std::vector<Arc>& arcs, int from, int to, Coord& distance);

std::string describe_cycle(const std::vector<std::string>& names, const std::vector<Arc>& arcs,
                           const std::vector<int>& cycle, const std::string& axis);

struct Search {
    bool found = false;
    bool proven = false;
    Coord optimum = 0;
    Coord initial_guess = -1;  // -1 when the guess was infeasible
    std::vector<int> choice;   // 1 keeps the x arc
    std::vector<Coord> x, y;
    long nodes = 0;
    long nodes_to_optimum = 0;
    double seconds = 0;
};

// longest paths kept up to date as arcs are added and taken back (observation 4 of Section 3)
class IncrementalPaths {
public:
    IncrementalPaths(int nodes, const std::vector<Arc>& arcs, const std::vector<Coord>& position);
    // false, with nothing changed, when the arc closes a positive cycle
    bool add(const Arc& arc);
    void undo();
    const std::vector<Coord>& position() const { return position_; }
    const std::vector<std::vector<std::pair<int, Coord>>>& out() const { return out_; }

private:
    int last_tail() const;
    std::vector<std::vector<std::pair<int, Coord>>> out_;
    std::vector<Coord> position_;
    std::vector<std::vector<std::pair<int, Coord>>> trail_;
    std::vector<int> tails_;
};

struct Enumeration {
    bool found = false;
    Coord least = 0;
    std::vector<int> choice;
    long leaves = 0;
    long feasible = 0;
    double seconds = 0;
};

// every one of the 2^n choices, each solved from scratch
Enumeration enumerate(const Instance& instance);

// every choice again, as a walk down the tree of pairs that raises the longest paths arc by arc and counts a
// subtree under a positive cycle as infeasible; anstick enumerate runs it, and unit tests hold it to enumerate
constexpr size_t kTreeEnumerationPairs = 28;
Enumeration enumerate_tree(const Instance& instance);

// throws InfeasibleError when no choice is feasible
Search branch_and_bound(const Instance& instance, long node_limit);

// a row cell takes whole sites
Coord round_up_to_sites(Coord width, Coord site);

// both graphs for one set of choices; -1 leaves a pair out
void choice_arcs(const Instance& instance, const std::vector<int>& choice, std::vector<Arc> arcs[2]);
bool solve_choice(const Instance& instance, const std::vector<int>& choice, Paths& x, Paths& y);

// the positive cycle that one set of choices closes, with its rules, or an empty text
std::string explain_choice(const Instance& instance, const std::vector<int>& choice);

}  // namespace anstick
