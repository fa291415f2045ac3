#include <chrono>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

#include "error.h"
#include "graph.h"
#include "instance_io.h"
#include "json.h"
#include "mag.h"
#include "model.h"
#include "rules.h"
#include "solve.h"
#include "sticks.h"
#include "text.h"

namespace {

using namespace anstick;

const char* kUsage =
    "usage: anstick compact STICKS --rules TABLE [--relaxed] [--mag OUT.mag] [--json OUT.json] [--node-limit N]\n"
    "       anstick solve CASE.inst [--json OUT.json] [--node-limit N]\n"
    "       anstick enumerate (CASE.inst | STICKS --rules TABLE [--relaxed])\n";

struct Options {
    std::string command, input, rules, mag, json;
    bool relaxed = false;
    long node_limit = 200000;
};

[[noreturn]] void usage(const std::string& message) {
    std::cerr << "anstick: " << message << "\n" << kUsage;
    std::exit(64);
}

Options parse_options(int argc, char** argv) {
    if (argc < 3) usage("missing command or input");
    Options options;
    options.command = argv[1];
    options.input = argv[2];
    if (options.command != "compact" && options.command != "solve" && options.command != "enumerate")
        usage("unknown command " + options.command);
    for (int i = 3; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) usage(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--rules") options.rules = value();
        else if (arg == "--relaxed") options.relaxed = true;
        else if (arg == "--mag") options.mag = value();
        else if (arg == "--json") options.json = value();
        else if (arg == "--node-limit") {
            long long limit = 0;
            std::string text = value();
            if (!parse_integer(text, limit) || limit < 1) usage("--node-limit takes a count, got '" + text + "'");
            options.node_limit = long(limit);
        } else {
            usage("unknown option " + arg);
        }
    }
    return options;
}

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

bool is_instance_file(const std::string& path) {
    return path.size() > 5 && path.compare(path.size() - 5, 5, ".inst") == 0;
}

std::string number(double value, int digits) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

void check_sums(const StickCell& cell, const Model& model, const Placement& placement) {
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
}

int report_search(const std::string& name, const Search& search, long node_limit) {
    if (!search.proven) {
        std::cerr << "anstick: " << name << ": not proven after " << search.nodes << " nodes (limit " << node_limit
                  << ")\n";
        return 3;
    }
    if (!search.found) {
        std::cerr << "anstick: " << name << ": no choice of corners is feasible\n";
        return 2;
    }
    return 0;
}

int compact(const Options& options) {
    if (options.rules.empty()) usage("compact needs --rules");
    auto start = std::chrono::steady_clock::now();
    RuleTable rules = RuleTable::read(options.rules, options.relaxed);
    StickCell cell = read_sticks(options.input);
    Model model(cell, rules);
    Instance instance = build_instance(model);
    Search search = branch_and_bound(instance, options.node_limit);
    std::cout << cell.name << ": " << instance.nodes[0].size() << " x nodes, " << instance.nodes[1].size()
              << " y nodes, " << instance.arcs[0].size() + instance.arcs[1].size() << " arcs, " << instance.duals.size()
              << " dual pairs (" << instance.pairs_dropped << " pairs held by walls)\n";
    if (int status = report_search(cell.name, search, options.node_limit)) return status;
    Placement placement;
    placement.x = search.x;
    placement.y = search.y;
    const Coord site = model.floorplan().site;
    placement.width = round_up_to_sites(search.optimum, site);
    check_sums(cell, model, placement);
    std::cout << cell.name << ": width " << search.optimum * 5 << " nm, " << placement.width / site
              << " sites, optimum at node " << search.nodes_to_optimum << ", proven after " << search.nodes
              << " nodes\n";
    // both texts are made before either file is written, so that a refused shape leaves neither behind
    std::string mag = options.mag.empty() ? "" : write_mag(model, placement);
    JsonFields head = {{"rules", json_string(rules.relaxed() ? "relaxed" : "default")},
                       {"pitch_mode", "true"},
                       {"height", std::to_string(model.floorplan().height)},
                       {"site", std::to_string(site)}};
    JsonFields tail = {{"sites", std::to_string(placement.width / site)},
                       {"width_um", number(placement.width / 200.0, 3)},
                       {"optimum_um", number(search.optimum / 200.0, 3)},
                       {"shapes", shapes_json(model, placement)}};
    // reading, graphs, search and the layout, without the process start, the JSON text and the file writes
    double run = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    tail.insert(tail.begin() + 3, {"run_seconds", number(run, 6)});
    std::string json =
        options.json.empty() ? "" : write_result_json(cell.name, head, instance, search, options.node_limit, tail);
    for (const auto& output : {std::make_pair(options.mag, &mag), std::make_pair(options.json, &json)}) {
        if (output.first.empty() || write_file(output.first, *output.second)) continue;
        std::cerr << "anstick: cannot write " << output.first << "\n";
        for (const auto& path : {options.mag, options.json})
            if (!path.empty()) std::remove(path.c_str());
        return 1;
    }
    return 0;
}

int solve(const Options& options) {
    InstanceFile file = read_instance(options.input);
    Search search;
    try {
        search = branch_and_bound(file.instance, options.node_limit);
    } catch (const InfeasibleError& error) {
        if (!file.optimum_infeasible) throw;
        std::cout << options.input << ": infeasible, as stated\n";
        return 0;
    }
    if (!search.proven) return report_search(options.input, search, options.node_limit);
    std::cout << options.input << ": optimum " << (search.found ? std::to_string(search.optimum) : "infeasible")
              << ", optimum at node " << search.nodes_to_optimum << ", proven after " << search.nodes << " nodes\n";
    if (!options.json.empty()) {
        JsonFields head = {{"pitch_mode", "true"}};
        JsonFields tail = {{"stated_optimum", file.optimum_infeasible ? "null" : std::to_string(file.optimum)}};
        if (!write_file(options.json, write_result_json(options.input, head, file.instance, search,
                                                        options.node_limit, tail))) {
            std::cerr << "anstick: cannot write " << options.json << "\n";
            return 1;
        }
    }
    bool agrees = file.optimum_infeasible ? !search.found : (search.found && search.optimum == file.optimum);
    if (!agrees) {
        std::cerr << "anstick: " << options.input << ": the search does not give the stated optimum\n";
        return 4;
    }
    return 0;
}

int enumerate_command(const Options& options) {
    Instance instance;
    if (is_instance_file(options.input)) {
        instance = read_instance(options.input).instance;
    } else {
        if (options.rules.empty()) usage("enumerate on sticks needs --rules");
        RuleTable rules = RuleTable::read(options.rules, options.relaxed);
        StickCell cell = read_sticks(options.input);
        Model model(cell, rules);
        instance = build_instance(model);
    }
    Enumeration result;
    try {
        result = enumerate_tree(instance);
    } catch (const InfeasibleError& error) {
        std::cerr << "anstick: " << error.what() << "\n";
        return 2;
    }
    std::cout << options.input << ": " << instance.duals.size() << " dual pairs, " << result.leaves << " choices, "
              << result.feasible << " feasible, least width ";
    if (result.found) std::cout << result.least;
    else std::cout << "infeasible";
    std::cout << ", " << number(result.seconds, 3) << " s\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse_options(argc, argv);
    // a failed run leaves no stale output behind
    for (const auto& path : {options.mag, options.json})
        if (!path.empty()) std::remove(path.c_str());
    try {
        if (options.command == "compact") return compact(options);
        if (options.command == "solve") return solve(options);
        return enumerate_command(options);
    } catch (const InputError& error) {
        std::cerr << "anstick: " << error.what() << "\n";
        return 1;
    } catch (const InfeasibleError& error) {
        std::cerr << "anstick: infeasible\n" << error.what() << "\n";
        return 2;
    } catch (const InternalError& error) {
        for (const auto& path : {options.mag, options.json})
            if (!path.empty()) std::remove(path.c_str());
        std::cerr << "anstick: internal error: " << error.what() << "\n";
        return 5;
    }
}
