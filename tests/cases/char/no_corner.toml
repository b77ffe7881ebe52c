kind = "cells"
kit = "sky130"
