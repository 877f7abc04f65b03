The first bias set its beta-multiplier current with rppd alone. At the specification's crossings (bias bench outside the sign-off command) the outputs gave 36 uA slow and cold and 75 uA fast and hot at low supply, because the current follows the electron mobility, which falls by half from -40 to 125 C, while rppd moves by only 3%. Half of the setting resistor is now rsil, whose 3100 ppm/K makes the resistor follow the mobility. With the final cell the same runs give 40.4 to 63.6 uA at the crossings, and the bias bench gives 44.1 to 59.9 uA at the three corners and 49.7 to 50.2 uA at typical.
