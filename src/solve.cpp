#include "solve.h"

#include <chrono>
#include <functional>
#include <limits>
#include <lemon/bellman_ford.h>
#include <lemon/list_graph.h>
#include <lemon/path.h>
#include <sstream>

#include "error.h"

namespace anstick {

Paths longest_paths(int nodes, const std::vector<Arc>& arcs, int source) {
    lemon::ListDigraph graph;
    std::vector<lemon::ListDigraph::Node> node(nodes);
    for (int i = 0; i < nodes; ++i) node[i] = graph.addNode();
    lemon::ListDigraph::ArcMap<long long> length(graph);
    lemon::ListDigraph::ArcMap<int> index(graph);
    for (size_t i = 0; i < arcs.size(); ++i) {
        auto arc = graph.addArc(node[arcs[i].from], node[arcs[i].to]);
        length[arc] = -arcs[i].weight;
        index[arc] = int(i);
    }
    lemon::BellmanFord<lemon::ListDigraph, lemon::ListDigraph::ArcMap<long long>> bellman(graph, length);
    bellman.init();
    bellman.addSource(node[source]);
    Paths result;
    if (!bellman.checkedStart()) {
        result.feasible = false;
        lemon::Path<lemon::ListDigraph> cycle = bellman.negativeCycle();
        for (int i = 0; i < cycle.length(); ++i) result.cycle.push_back(index[cycle.nth(i)]);
        return result;
    }
    result.position.resize(nodes, 0);
    for (int i = 0; i < nodes; ++i)
        result.position[i] = bellman.reached(node[i]) ? -bellman.dist(node[i]) : std::numeric_limits<Coord>::min();
    return result;
}

Between longest_between(int nodes, const std::vector<Arc>& arcs, int from, int to, Coord& distance) {
    Paths paths = longest_paths(nodes, arcs, from);
    if (!paths.feasible) return Between::Cycle;
    if (paths.position[to] == std::numeric_limits<Coord>::min()) return Between::Unreached;
    distance = paths.position[to];
    return Between::Reached;
}

std::string describe_cycle(const std::vector<std::string>& names, const std::vector<Arc>& arcs,
                           const std::vector<int>& cycle, const std::string& axis) {
    std::ostringstream out;
    Coord total = 0;
    out << "positive cycle in G_" << axis << ":\n";
    for (int index : cycle) {
        const Arc& arc = arcs[index];
        total += arc.weight;
        out << "  " << names[arc.from] << " -> " << names[arc.to] << "  " << arc.weight * 5 << " nm  " << arc.kind
            << "  " << arc.rule << "\n";
    }
    out << "  sum " << total * 5 << " nm > 0";
    return out.str();
}

void choice_arcs(const Instance& instance, const std::vector<int>& choice, std::vector<Arc> arcs[2]) {
    arcs[0] = instance.arcs[0];
    arcs[1] = instance.arcs[1];
    for (size_t i = 0; i < instance.duals.size(); ++i) {
        if (choice[i] == 1) arcs[0].insert(arcs[0].end(), instance.duals[i].x.begin(), instance.duals[i].x.end());
        if (choice[i] == 0) arcs[1].insert(arcs[1].end(), instance.duals[i].y.begin(), instance.duals[i].y.end());
    }
}

bool solve_choice(const Instance& instance, const std::vector<int>& choice, Paths& x, Paths& y) {
    std::vector<Arc> arcs[2];
    choice_arcs(instance, choice, arcs);
    y = longest_paths(int(instance.nodes[1].size()), arcs[1], 0);
    if (!y.feasible) return false;
    x = longest_paths(int(instance.nodes[0].size()), arcs[0], 0);
    return x.feasible;
}

std::string explain_choice(const Instance& instance, const std::vector<int>& choice) {
    std::vector<Arc> arcs[2];
    choice_arcs(instance, choice, arcs);
    for (int axis : {1, 0}) {
        Paths paths = longest_paths(int(instance.nodes[axis].size()), arcs[axis], 0);
        if (!paths.feasible) return describe_cycle(instance.nodes[axis], arcs[axis], paths.cycle, axis ? "y" : "x");
    }
    return "";
}

namespace {

Coord slack(const Arc& arc, const std::vector<Coord>& position) {
    return position[arc.to] - position[arc.from] - arc.weight;
}

// the least slack of a side of a pair
Coord slack(const std::vector<Arc>& arcs, const std::vector<Coord>& position) {
    Coord least = std::numeric_limits<Coord>::max();
    for (const auto& arc : arcs) least = std::min(least, slack(arc, position));
    return least;
}

bool held(const std::vector<Arc>& arcs, const std::vector<Coord>& position) { return slack(arcs, position) >= 0; }

// every arc of one side, or none of them when one closes a positive cycle
bool add_side(IncrementalPaths& paths, const std::vector<Arc>& arcs) {
    for (size_t i = 0; i < arcs.size(); ++i) {
        if (paths.add(arcs[i])) continue;
        for (size_t j = 0; j < i; ++j) paths.undo();
        return false;
    }
    return true;
}

void undo_side(IncrementalPaths& paths, const std::vector<Arc>& arcs) {
    for (size_t i = 0; i < arcs.size(); ++i) paths.undo();
}

}  // namespace

Coord round_up_to_sites(Coord width, Coord site) { return (width + site - 1) / site * site; }

IncrementalPaths::IncrementalPaths(int nodes, const std::vector<Arc>& arcs, const std::vector<Coord>& position)
    : out_(nodes), position_(position) {
    for (const auto& arc : arcs) out_[arc.from].push_back({arc.to, arc.weight});
}

bool IncrementalPaths::add(const Arc& arc) {
    out_[arc.from].push_back({arc.to, arc.weight});
    tails_.push_back(arc.from);
    trail_.emplace_back();
    auto& changes = trail_.back();
    if (position_[arc.from] + arc.weight <= position_[arc.to]) return true;
    changes.push_back({arc.to, position_[arc.to]});
    position_[arc.to] = position_[arc.from] + arc.weight;
    std::vector<int> queue = {arc.to};
    // before the arc every constraint held, so a rise that reaches its tail closes a positive cycle
    while (!queue.empty()) {
        int node = queue.back();
        queue.pop_back();
        for (const auto& edge : out_[node]) {
            Coord reach = position_[node] + edge.second;
            if (reach <= position_[edge.first]) continue;
            if (edge.first == arc.from) {
                undo();
                return false;
            }
            changes.push_back({edge.first, position_[edge.first]});
            position_[edge.first] = reach;
            queue.push_back(edge.first);
        }
    }
    return true;
}

void IncrementalPaths::undo() {
    auto& changes = trail_.back();
    for (auto it = changes.rbegin(); it != changes.rend(); ++it) position_[it->first] = it->second;
    trail_.pop_back();
    // the arc added last is the last in its tail's list
    out_[last_tail()].pop_back();
    tails_.pop_back();
}

int IncrementalPaths::last_tail() const { return tails_.back(); }

namespace {

// longest path from every node to the sink, on the current arcs
std::vector<Coord> tails(int nodes, const std::vector<std::vector<std::pair<int, Coord>>>& out, int sink) {
    const Coord none = std::numeric_limits<Coord>::min() / 4;
    std::vector<Coord> tail(nodes, none);
    tail[sink] = 0;
    for (int round = 0; round < nodes; ++round) {
        bool changed = false;
        for (int node = 0; node < nodes; ++node)
            for (const auto& edge : out[node])
                if (tail[edge.first] > none && tail[edge.first] + edge.second > tail[node]) {
                    tail[node] = tail[edge.first] + edge.second;
                    changed = true;
                }
        if (!changed) break;
    }
    return tail;
}

}  // namespace

Search branch_and_bound(const Instance& instance, long node_limit) {
    auto start = std::chrono::steady_clock::now();
    Search search;
    const size_t pairs = instance.duals.size();

    // without dual arcs the graphs must already be feasible
    std::vector<int> none(pairs, -1);
    Paths root_x, root_y;
    if (!solve_choice(instance, none, root_x, root_y)) {
        if (!root_y.feasible)
            throw InfeasibleError(describe_cycle(instance.nodes[1], instance.arcs[1], root_y.cycle, "y"));
        throw InfeasibleError(describe_cycle(instance.nodes[0], instance.arcs[0], root_x.cycle, "x"));
    }

    Coord best = std::numeric_limits<Coord>::max();
    auto record = [&](const std::vector<int>& choice, const std::vector<Coord>& x, const std::vector<Coord>& y,
                      Coord width) {
        best = width;
        search.found = true;
        search.optimum = width;
        search.choice = choice;
        search.x = x;
        search.y = y;
        search.nodes_to_optimum = search.nodes;
    };

    // initial guess: each pair takes the side with more slack
    std::vector<int> guess(pairs);
    for (size_t i = 0; i < pairs; ++i)
        guess[i] = slack(instance.duals[i].x, root_x.position) >= slack(instance.duals[i].y, root_y.position) ? 1 : 0;
    Paths guess_x, guess_y;
    if (solve_choice(instance, guess, guess_x, guess_y)) {
        search.initial_guess = guess_x.position[1];
        record(guess, guess_x.position, guess_y.position, guess_x.position[1]);
    }

    IncrementalPaths x(int(instance.nodes[0].size()), instance.arcs[0], root_x.position);
    IncrementalPaths y(int(instance.nodes[1].size()), instance.arcs[1], root_y.position);
    bool stopped = false;
    std::vector<int> choice(pairs, -1);
    std::vector<int> last_infeasible;
    std::function<void()> visit = [&]() {
        if (search.nodes >= node_limit) {
            stopped = true;
            return;
        }
        ++search.nodes;
        Coord bound = x.position()[1];
        if (bound >= best) return;

        // pairs that the lower-bound solution breaks; one whose x arc would lie on the critical path goes first
        int branch = -1;
        bool critical = false;
        std::vector<Coord> tail;
        for (size_t i = 0; i < pairs; ++i) {
            if (choice[i] >= 0) continue;
            const DualPair& pair = instance.duals[i];
            if (held(pair.x, x.position()) || held(pair.y, y.position())) continue;
            if (tail.empty()) tail = tails(int(instance.nodes[0].size()), x.out(), 1);
            bool on_path = false;
            for (const auto& arc : pair.x) on_path = on_path || x.position()[arc.from] + arc.weight + tail[arc.to] > bound;
            if (branch < 0 || (on_path && !critical)) {
                branch = int(i);
                critical = on_path;
            }
            if (critical) break;
        }
        if (branch < 0) {
            std::vector<int> complete = choice;
            for (size_t i = 0; i < pairs; ++i)
                if (complete[i] < 0) complete[i] = held(instance.duals[i].x, x.position()) ? 1 : 0;
            record(complete, x.position(), y.position(), bound);
            return;
        }
        // no broken pair lies on the critical path: their x arcs together may still leave the bound, and then
        // no pair needs a branch
        if (!critical) {
            std::vector<int> taken;
            bool cycle = false;
            for (size_t i = 0; i < pairs && !cycle; ++i) {
                if (choice[i] >= 0) continue;
                const DualPair& pair = instance.duals[i];
                if (held(pair.x, x.position()) || held(pair.y, y.position())) continue;
                if (add_side(x, pair.x)) taken.push_back(int(i));
                else cycle = true;
            }
            bool all_held = !cycle && x.position()[1] == bound;
            for (size_t i = 0; i < pairs && all_held; ++i)
                if (choice[i] < 0 && !held(instance.duals[i].x, x.position()) && !held(instance.duals[i].y, y.position()))
                    all_held = false;
            if (all_held) {
                std::vector<int> complete = choice;
                for (size_t i = 0; i < pairs; ++i)
                    if (complete[i] < 0) complete[i] = held(instance.duals[i].x, x.position()) ? 1 : 0;
                record(complete, x.position(), y.position(), bound);
            }
            for (auto i = taken.rbegin(); i != taken.rend(); ++i) undo_side(x, instance.duals[*i].x);
            if (all_held) return;
        }
        const DualPair& pair = instance.duals[branch];
        int order[2] = {critical ? 0 : 1, critical ? 1 : 0};
        for (int side : order) {
            IncrementalPaths& paths = side == 1 ? x : y;
            const std::vector<Arc>& arcs = side == 1 ? pair.x : pair.y;
            choice[branch] = side;
            if (!add_side(paths, arcs)) {
                last_infeasible = choice;
                choice[branch] = -1;
                continue;
            }
            visit();
            choice[branch] = -1;
            undo_side(paths, arcs);
            if (stopped) return;
        }
    };
    visit();
    search.proven = !stopped;
    if (search.proven && !search.found) {
        // every choice is infeasible: the cycle of the choice met last tells the author which objects cannot fit
        std::string message = "no choice of corners is feasible";
        std::string cycle = last_infeasible.empty() ? "" : explain_choice(instance, last_infeasible);
        if (!cycle.empty()) message += "; the last choice tried closes a " + cycle;
        throw InfeasibleError(message);
    }
    search.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return search;
}

Enumeration enumerate(const Instance& instance) {
    Enumeration result;
    const size_t pairs = instance.duals.size();
    if (pairs > 20) throw InfeasibleError("enumeration takes at most 20 dual pairs, this instance has " + std::to_string(pairs));
    auto start = std::chrono::steady_clock::now();
    std::vector<int> choice(pairs, 0);
    for (unsigned long mask = 0; mask < (1ul << pairs); ++mask) {
        for (size_t i = 0; i < pairs; ++i) choice[i] = (mask >> i) & 1;
        Paths x, y;
        ++result.leaves;
        if (!solve_choice(instance, choice, x, y)) continue;
        ++result.feasible;
        if (!result.found || x.position[1] < result.least) {
            result.found = true;
            result.least = x.position[1];
            result.choice = choice;
        }
    }
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

namespace {

constexpr Coord kUnreached = std::numeric_limits<Coord>::min();

// the graph of one axis as the tree walk grows it: the arcs so far, and longest paths from the source
struct Growing {
    std::vector<std::vector<std::pair<int, Coord>>> out;

    // raises the positions for a new arc; false when the arc closes a positive cycle, which the positions
    // before it rule out everywhere else, so only a rise that comes back to the arc's tail can close one
    bool add(const Arc& arc, std::vector<Coord>& position) {
        out[arc.from].push_back({arc.to, arc.weight});
        if (position[arc.from] == kUnreached) return true;
        Coord reach = position[arc.from] + arc.weight;
        if (position[arc.to] != kUnreached && reach <= position[arc.to]) return true;
        if (arc.to == arc.from) return false;
        position[arc.to] = reach;
        std::vector<int> queue = {arc.to};
        while (!queue.empty()) {
            int node = queue.back();
            queue.pop_back();
            for (const auto& edge : out[node]) {
                Coord next = position[node] + edge.second;
                if (position[edge.first] != kUnreached && next <= position[edge.first]) continue;
                if (edge.first == arc.from) return false;
                position[edge.first] = next;
                queue.push_back(edge.first);
            }
        }
        return true;
    }

    void remove(const Arc& arc) { out[arc.from].pop_back(); }
};

Growing grow(int nodes, const std::vector<Arc>& arcs, std::vector<Coord>& position, bool& feasible) {
    Paths paths = longest_paths(nodes, arcs, 0);
    Growing graph;
    graph.out.resize(nodes);
    for (const auto& arc : arcs) graph.out[arc.from].push_back({arc.to, arc.weight});
    feasible = paths.feasible;
    if (feasible) position = paths.position;
    return graph;
}

}  // namespace

Enumeration enumerate_tree(const Instance& instance) {
    Enumeration result;
    const size_t pairs = instance.duals.size();
    if (pairs > kTreeEnumerationPairs)
        throw InfeasibleError("tree enumeration takes at most " + std::to_string(kTreeEnumerationPairs) +
                              " dual pairs, this instance has " + std::to_string(pairs));
    auto start = std::chrono::steady_clock::now();
    bool x_feasible = false, y_feasible = false;
    std::vector<Coord> x_start, y_start;
    Growing graph[2] = {grow(int(instance.nodes[0].size()), instance.arcs[0], x_start, x_feasible),
                        grow(int(instance.nodes[1].size()), instance.arcs[1], y_start, y_feasible)};
    std::vector<int> choice(pairs, 0);
    if (!x_feasible || !y_feasible) {
        result.leaves = 1L << pairs;
        result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        return result;
    }

    // every pair takes its x arcs (1) or its y arcs (0); a cycle stays whatever the pairs below add, so its
    // subtree is counted infeasible as a whole
    std::function<void(size_t, const std::vector<Coord>&, const std::vector<Coord>&)> visit =
        [&](size_t depth, const std::vector<Coord>& px, const std::vector<Coord>& py) {
            if (depth == pairs) {
                ++result.leaves;
                ++result.feasible;
                if (!result.found || px[1] < result.least) {
                    result.found = true;
                    result.least = px[1];
                    result.choice = choice;
                }
                return;
            }
            for (int side : {1, 0}) {
                choice[depth] = side;
                const std::vector<Arc>& arcs = side == 1 ? instance.duals[depth].x : instance.duals[depth].y;
                Growing& axis = graph[side == 1 ? 0 : 1];
                std::vector<Coord> next = side == 1 ? px : py;
                size_t added = 0;
                bool feasible = true;
                for (const Arc& arc : arcs) {
                    ++added;
                    if (!axis.add(arc, next)) {
                        feasible = false;
                        break;
                    }
                }
                if (feasible) {
                    if (side == 1) visit(depth + 1, next, py);
                    else visit(depth + 1, px, next);
                } else {
                    result.leaves += 1L << (pairs - depth - 1);
                }
                for (size_t k = added; k > 0; --k) axis.remove(arcs[k - 1]);
            }
        };
    visit(0, x_start, y_start);
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return result;
}

}  // namespace anstick
