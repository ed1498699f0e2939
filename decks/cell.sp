* {title}
* ---------------------------------------------------------------------------
* cell.sp     one cell with its sources and loads
* ---------------------------------------------------------------------------

* Written by degray {verb} from decks/cell.sp. Each run alters the PWL sources
* and the load capacitors, sets its options, then runs its own tran. A failed
* run's error gives its alter list, option line and tran line, which replay it
* here by hand.

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------
.lib "{model_file}" {model_section}
.temp {temperature}
.option {options}

* ---------------------------------------------------------------------------
* Cell
* ---------------------------------------------------------------------------
.include "{netlist}"
xdut {ports} {cell}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
{supplies}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
{sources}

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
{loads}

* ---------------------------------------------------------------------------
* Pulls and keepers
* ---------------------------------------------------------------------------
{pulls}

.end
