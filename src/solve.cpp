#include "solve.h"

#include <chrono>
#include <functional>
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

bool solve_choice(const Instance& instance, const std::vector<int>& choice, Paths& x, Paths& y) {
    std::vector<Arc> arcs[2] = {instance.arcs[0], instance.arcs[1]};
    for (size_t i = 0; i < instance.duals.size(); ++i) {
        if (choice[i] == 1) arcs[0].push_back(instance.duals[i].x);
        if (choice[i] == 0) arcs[1].push_back(instance.duals[i].y);
    }
    y = longest_paths(int(instance.nodes[1].size()), arcs[1], 0);
    if (!y.feasible) return false;
    x = longest_paths(int(instance.nodes[0].size()), arcs[0], 0);
    return x.feasible;
}

namespace {

Coord slack(const Arc& arc, const std::vector<Coord>& position) {
    return position[arc.to] - position[arc.from] - arc.weight;
}

bool held(const Arc& arc, const std::vector<Coord>& position) { return slack(arc, position) >= 0; }

}  // namespace

Coord round_up_to_sites(Coord width, Coord site) { return (width + site - 1) / site * site; }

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
    auto record = [&](const std::vector<int>& choice, const Paths& x, const Paths& y, Coord width) {
        best = width;
        search.found = true;
        search.optimum = width;
        search.choice = choice;
        search.x = x.position;
        search.y = y.position;
        search.nodes_to_optimum = search.nodes;
    };

    // initial guess: each pair takes the side with more slack
    std::vector<int> guess(pairs);
    for (size_t i = 0; i < pairs; ++i)
        guess[i] = slack(instance.duals[i].x, root_x.position) >= slack(instance.duals[i].y, root_y.position) ? 1 : 0;
    Paths guess_x, guess_y;
    if (solve_choice(instance, guess, guess_x, guess_y)) {
        Coord width = guess_x.position[1];
        search.initial_guess = width;
        record(guess, guess_x, guess_y, width);
    }

    bool stopped = false;
    std::vector<int> choice(pairs, -1);
    std::function<void()> visit = [&]() {
        if (stopped) return;
        if (search.nodes >= node_limit) {
            stopped = true;
            return;
        }
        ++search.nodes;
        Paths x, y;
        if (!solve_choice(instance, choice, x, y)) return;
        Coord bound = x.position[1];
        if (bound >= best) return;
        int branch = -1;
        for (size_t i = 0; i < pairs && branch < 0; ++i) {
            if (choice[i] >= 0) continue;
            if (!held(instance.duals[i].x, x.position) && !held(instance.duals[i].y, y.position)) branch = int(i);
        }
        if (branch < 0) {
            std::vector<int> complete = choice;
            for (size_t i = 0; i < pairs; ++i)
                if (complete[i] < 0) complete[i] = held(instance.duals[i].x, x.position) ? 1 : 0;
            record(complete, x, y, bound);
            return;
        }
        int first = slack(instance.duals[branch].x, x.position) >= slack(instance.duals[branch].y, y.position) ? 1 : 0;
        for (int side : {first, 1 - first}) {
            choice[branch] = side;
            visit();
            choice[branch] = -1;
            if (stopped) return;
        }
    };
    visit();
    search.proven = !stopped;
    search.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return search;
}

}  // namespace anstick
