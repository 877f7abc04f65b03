The first bias set its beta-multiplier current with rppd alone. At the specification's crossings (bias bench outside the sign-off command) the outputs gave 36 uA slow and cold and 75 uA fast and hot at low supply, because the current follows the electron mobility, which falls by half from -40 to 125 C, while rppd moves by only 3%. Half of the setting resistor is now rsil, whose 3100 ppm/K makes the resistor follow the mobility. The same runs then gave 40 to 63 uA at the crossings and 44 to 59 uA at the three corners, with 49.6 uA at typical.
