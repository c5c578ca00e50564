* buffer schematic
