#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

#include "error.h"
#include "graph.h"
#include "json.h"
#include "mag.h"
#include "model.h"
#include "rules.h"
#include "solve.h"
#include "sticks.h"
#include "text.h"

namespace {

const char* kUsage =
    "usage: anstick compact STICKS --rules TABLE [--relaxed] [--mag OUT.mag] [--json OUT.json] [--node-limit N]\n";

bool write_file(const std::string& path, const std::string& text) {
    std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary);
        if (!out) return false;
        out << text;
        if (!out) return false;
    }
    return std::rename(temporary.c_str(), path.c_str()) == 0;
}

}  // namespace

int main(int argc, char** argv) {
    using namespace anstick;
    if (argc < 3 || std::string(argv[1]) != "compact") {
        std::cerr << kUsage;
        return 64;
    }
    std::string sticks = argv[2], rules_path, mag_path, json_path;
    bool relaxed = false;
    long node_limit = 200000;
    for (int i = 3; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                std::cerr << "anstick: " << arg << " needs a value\n" << kUsage;
                std::exit(64);
            }
            return argv[++i];
        };
        if (arg == "--rules") rules_path = value();
        else if (arg == "--relaxed") relaxed = true;
        else if (arg == "--mag") mag_path = value();
        else if (arg == "--json") json_path = value();
        else if (arg == "--node-limit") {
            long long limit = 0;
            std::string text = value();
            if (!parse_integer(text, limit) || limit < 1) {
                std::cerr << "anstick: --node-limit takes a count, got '" << text << "'\n";
                return 64;
            }
            node_limit = long(limit);
        } else {
            std::cerr << "anstick: unknown option " << arg << "\n" << kUsage;
            return 64;
        }
    }
    if (rules_path.empty()) {
        std::cerr << kUsage;
        return 64;
    }
    // a failed run leaves no stale output behind
    for (const auto& path : {mag_path, json_path})
        if (!path.empty()) std::remove(path.c_str());

    try {
        RuleTable rules = RuleTable::read(rules_path, relaxed);
        StickCell cell = read_sticks(sticks);
        Model model(cell, rules);
        Instance instance = build_instance(model);
        Search search = branch_and_bound(instance, node_limit);
        std::cout << cell.name << ": " << instance.nodes[0].size() << " x nodes, " << instance.nodes[1].size()
                  << " y nodes, " << instance.arcs[0].size() + instance.arcs[1].size() << " arcs, "
                  << instance.duals.size() << " dual pairs (" << instance.pairs_dropped << " pairs held by walls)\n";
        if (!search.proven) {
            std::cerr << "anstick: " << cell.name << ": not proven after " << search.nodes << " nodes (limit "
                      << node_limit << ")\n";
            return 3;
        }
        if (!search.found) {
            std::cerr << "anstick: " << cell.name << ": no choice of corners is feasible\n";
            return 2;
        }
        Placement placement;
        placement.x = search.x;
        placement.y = search.y;
        const Coord site = model.floorplan().site;
        placement.width = round_up_to_sites(search.optimum, site);
        for (const auto& align : cell.aligns) {
            if (align.terms.size() != 2 || align.terms[0].sign != align.terms[1].sign) continue;
            Coord sum = 0;
            for (const auto& term : align.terms)
                for (const auto& o : model.objects())
                    if (o.name == term.name && o.kind != ObjectKind::Wire)
                        sum += term.axis == 'x' ? placement.x[o.x_node] : placement.y[o.y_node];
            bool holds = align.relation == "=" ? sum == align.constant
                         : align.relation == ">=" ? sum >= align.constant : sum <= align.constant;
            if (!holds)
                throw InfeasibleError(cell.file + ":" + std::to_string(align.line) + ": align " + align.text +
                                      " does not hold (sum " + std::to_string(sum * 5) + " nm)");
        }
        std::cout << cell.name << ": width " << search.optimum * 5 << " nm, " << placement.width / site
                  << " sites, proven after " << search.nodes << " nodes (optimum at node " << search.nodes_to_optimum
                  << ")\n";
        if (!mag_path.empty() && !write_file(mag_path, write_mag(model, placement))) {
            std::cerr << "anstick: cannot write " << mag_path << "\n";
            return 1;
        }
        if (!json_path.empty() &&
            !write_file(json_path, write_result_json(model, instance, search, placement, node_limit))) {
            std::cerr << "anstick: cannot write " << json_path << "\n";
            return 1;
        }
    } catch (const InputError& error) {
        std::cerr << "anstick: " << error.what() << "\n";
        return 1;
    } catch (const InfeasibleError& error) {
        std::cerr << "anstick: infeasible\n" << error.what() << "\n";
        return 2;
    }
    return 0;
}
