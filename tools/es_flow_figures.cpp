// es_flow_figures command

#include "flow_figures.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return flow_figures::run_command(args, std::cout, std::cerr);
}
