// IBIS-AMI entry points
#include <cctype>
#include <cstring>
#include <exception>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "receiver.hpp"

namespace {

using seaglass::ami::AmiReceiver;
using seaglass::ParamError;

// Memory behind the handle, which also holds the strings handed back to the caller
struct Instance {
    std::unique_ptr<AmiReceiver> receiver;
    std::string message;
    std::string parameters_out;
};

// Leaves (name value) of an AMI parameter string, with quotes removed
std::map<std::string, std::string> parameter_leaves(const std::string& text) {
    std::vector<std::string> tokens;
    for (size_t i = 0; i < text.size();) {
        char c = text[i];
        if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos) throw ParamError("unclosed quote in the AMI parameters");
            tokens.push_back("\"" + text.substr(i + 1, end - i - 1));
            i = end + 1;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')') {
                ++end;
            }
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    int depth = 0;
    for (const auto& token : tokens) {
        depth += token == "(" ? 1 : token == ")" ? -1 : 0;
        if (depth < 0) throw ParamError("unbalanced parentheses in the AMI parameters");
    }
    if (depth != 0) throw ParamError("unbalanced parentheses in the AMI parameters");

    std::map<std::string, std::string> leaves;
    for (size_t i = 0; i + 3 < tokens.size(); ++i) {
        if (tokens[i] == "(" && tokens[i + 1] != "(" && tokens[i + 2] != "(" && tokens[i + 2] != ")" &&
            tokens[i + 3] == ")") {
            std::string value = tokens[i + 2];
            if (!value.empty() && value[0] == '"') value.erase(0, 1);
            leaves[tokens[i + 1]] = value;
        }
    }
    return leaves;
}

std::string required(const std::map<std::string, std::string>& leaves, const std::string& name) {
    auto found = leaves.find(name);
    if (found == leaves.end() || found->second.empty()) {
        throw ParamError("no " + name + " in the AMI parameters");
    }
    return found->second;
}

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    auto instance = new Instance;
    *AMI_memory_handle = nullptr;
    try {
        if (impulse_matrix == nullptr || AMI_parameters_in == nullptr) {
            throw ParamError("no impulse matrix or parameter string");
        }
        auto leaves = parameter_leaves(AMI_parameters_in);
        seaglass::ami::Settings settings;
        settings.params_path = required(leaves, "parameter_file");
        settings.codes_path = required(leaves, "codes_file");
        settings.front_path = required(leaves, "pad_file");
        auto output = leaves.find("output");
        if (output != leaves.end()) {
            if (output->second != "held" && output->second != "quantised") {
                throw ParamError("output '" + output->second + "' is neither held nor quantised");
            }
            settings.quantised = output->second == "quantised";
        }
        instance->receiver = std::make_unique<AmiReceiver>(settings, sample_interval, bit_time);
        instance->receiver->init(impulse_matrix, row_size, static_cast<int>(aggressors));

        std::ostringstream out;
        out.precision(6);
        out << "(seaglass_rx_ami (sampling_time " << instance->receiver->sampling_time() << ")(cursor "
            << instance->receiver->cursor() << ")(peak " << instance->receiver->peak() << "))";
        instance->parameters_out = out.str();
        instance->message = "seaglass_rx_ami: ready, " + instance->parameters_out;
        *AMI_memory_handle = instance;
        *AMI_parameters_out = instance->parameters_out.data();
        *msg = instance->message.data();
        return 1;
    } catch (const std::exception& error) {
        // Keep the message where the caller can read it, because no handle is returned.
        static thread_local std::string failure;
        failure = std::string("seaglass_rx_ami: error: ") + error.what();
        delete instance;
        *AMI_parameters_out = nullptr;
        *msg = failure.data();
        return 0;
    }
}

long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                 void* AMI_memory_handle) {
    auto instance = static_cast<Instance*>(AMI_memory_handle);
    if (instance == nullptr || !instance->receiver || wave == nullptr || clock_times == nullptr || wave_size < 0) {
        return 0;
    }
    try {
        instance->receiver->get_wave(wave, wave_size, clock_times);
        if (AMI_parameters_out != nullptr) {
            *AMI_parameters_out = instance->parameters_out.data();
        }
        return 1;
    } catch (const std::exception& error) {
        instance->message = std::string("seaglass_rx_ami: error: ") + error.what();
        return 0;
    }
}

long AMI_Close(void* AMI_memory_handle) {
    delete static_cast<Instance*>(AMI_memory_handle);
    return 1;
}

}  // extern "C"
